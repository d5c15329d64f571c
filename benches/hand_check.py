# Hand value against a simulated figure

import json
import math


class CannotCheck(Exception):
    pass


# A positive figure from the command line, or from a signoff report.json
def measured_figure(value, report, figure, what):
    if value is not None:
        if not math.isfinite(value) or value <= 0:
            raise CannotCheck(f"measured {what} {value} is not a positive number")
        return value
    if not report.is_file():
        raise CannotCheck(f"no sign-off report {report}")
    try:
        figures = json.loads(report.read_text())["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise CannotCheck(f"cannot read the figures of {report} ({error})") from None
    if figure not in figures:
        raise CannotCheck(f"no figure {figure} in {report}")
    found = figures[figure]
    if not isinstance(found, (int, float)) or not math.isfinite(found) or found <= 0:
        raise CannotCheck(f"figure {figure} = {found!r} is not a positive number")
    return float(found)


# Print the ratio of simulated over hand value and return the exit code
def judge(script, label, ratio, low, high):
    verdict = "pass" if low <= ratio <= high else "FAIL"
    print(f"{script}: {verdict}: {label} is {ratio:.2f} x the hand value (accepted {low} to {high})")
    return 0 if verdict == "pass" else 1
