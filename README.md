# liftree

liftree is a library of layout generators for the IHP SG13G2 1.2 V devices, written in Magic
Tcl, and the 4-bit self-timed binary-search sub-ADC (`bsadc`) that is built from it. The
sub-ADC is the second stage of a pipeline SAR/binary-search converter: 15 dual-input strong-arm
comparators in a binary-search tree, a folded rppd reference ladder and a trim for every
comparator.

Every transistor, resistor and capacitor is drawn by one of the library's generators, which
call the kit's Magic device generators and add their own geometry. No kit cell is copied or
placed. The primitive library is built: the common-centroid pair with its single-device,
series-stack and transmission-gate forms, the cascoded mirror, the rppd ladder segment, the MIM
capacitor array, the substrate and n-well guard rings, and a pair placed inside its rings. The
comparator is drawn by its own layout script from these primitives, with an xschem schematic
and symbol, and its benches run in the sign-off on the extracted cell. So are the trim tree of
one comparator (both trim selectors and the predecoders, drawn in compact switch strips), the
comparator slice (the comparator over its trim tree) and the folded reference ladder, whose
benches run on the extracted slice and ladder. The boost string, the logic and the sub-ADC
itself are not built yet. Every part of the plan that is still missing, and every figure that
is not met yet, is a row of `signoff/pending`.

## Setting up

You need two commands on a fresh machine, run from the top of the repository:

```
make signoff    # draws every cell into build/cells, then runs the sign-off
make test       # installs pytest if needed, runs the tests and the KLayout LVS check
```

The sign-off is the `signoff` command of the machine, and only its last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which
CI prints. `.ci/run` runs both commands, prints `signoff/pending` and its own run time, and
fails when the sign-off fails.

| Tool | Used for |
|---|---|
| Magic 8.3 | generators, extraction inside `signoff` |
| IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | Magic technology and device generators, KLayout DRC and LVS decks, ngspice models |
| `signoff` | DRC, LVS and extraction of every listed cell, and the specification rows |
| KLayout 0.30 with its Python module (`$PYTHON_EXE`) | the kit's LVS deck, the project's layout checks |
| netgen, ngspice | called by `signoff` |
| GNU make, bash, rsync | the build; rsync only to copy the lock |
| xschem 3.4 | the schematics in `cells/` and the testbenches in `benches/`, netlisted in batch; `.ci/run` installs it with apt-get when it is missing |
| pytest, PyYAML | the tests, installed by `make test` from `tests/requirements.txt` |
| CACE 2.13 | the comparator's datasheet in `cace/`, which sweeps the timing testbench over supply and temperature; installed with `pip install cace`, not part of CI. The settling bench is not in it, because its figures come from a script that reads the waveforms after the run, and you sweep it with `signoff sim ... --at` instead |

The Makefile sets `PDK=ihp-sg13g2` itself, because the machine may name another kit in its
environment. The locked specification `signoff/liftree.limits.toml` is a copy that is never
edited. When the lock changes, copy it again from the shared folder beside the repository with
`rsync -rl --exclude pending ../shared/lock/ .`, and `signoff` compares the two in its lock
check.

## Running a generator

```
PDK=ihp-sg13g2 generators/gencell pair my_pair type=pmos w=4 l=0.2 fingers=4 rows=2
```

This writes `my_pair.mag`, `my_pair.gds` and `my_pair.spice` (the netlist that the generator
meant to draw) into `build/cells/`, or into `$LIFTREE_OUT` if that is set. The cell is
flattened, so its ports are labelled in the top cell. Lengths are in um on the 5 nm grid. A
parameter that is unknown, garbled or out of range is refused with a message, and the generator
exits 1 without leaving outputs behind. It does the same when Magic has not loaded the
ihp-sg13g2 technology, and it names the start-up file that it looked for.

A layout script can call the generators in its own edit cell. Source `generators/lib.tcl` and
the generator's file, then call `liftree::pair` (or `liftree::mirror`, `liftree::ring_ptap`, `liftree::ring_nwell`)
with a dictionary of parameters, as `generators/guarded_pair.tcl` does.

### pair

Two matched devices A and B in common centroid. Each device is split into equal units placed
A B B A on the first row and B A A B on the second, so the two centroids coincide in both
directions. Every row ends in dummy devices whose terminals are tied to the body, and a body tap
strip runs under every row. Source and drain tracks run on Metal3 below each row and gate
tracks above it. With two rows, Metal2 risers at the left join the tracks of both rows.

The same generator draws three other forms, each on the same rows with dummies at both ends:

| form | Draws | Ports |
|---|---|---|
| pair | the common-centroid pair above | DA DB GA GB S (or SA SB) and the body |
| single | one device of `fingers` fingers | D G S and the body |
| stack | `series` devices in series from D to S, gates G1 (at D) to Gn, inner nodes N1 to Nn-1 | D G1 ... Gn S and the body |
| tgate | an NMOS device on a substrate row and a PMOS device on an n-well row above it, in parallel from A to Y | A Y GN GP VDD VSS |

| Parameter | Default | Meaning |
|---|---|---|
| form | pair | `pair`, `single`, `stack` or `tgate` |
| type | nmos | `nmos` (sg13_lv_nmos) or `pmos` (sg13_lv_pmos); the transmission gate takes both |
| w | 2.0 | total width of each device, um; of the NMOS device in a transmission gate |
| pmos_w | w | total width of the PMOS device of a transmission gate, um |
| l | 0.13 | gate length, 0.13 um to 10 um |
| fingers | 2 | fingers of each device; in a pair a multiple of 2 x rows |
| rows | 1 | 1 or 2, pair only |
| series | 2 | devices in a stack, 2 to 4 |
| dummies | 1 | dummy devices at each end of every row, 0 to 4; a pair needs at least 1 |
| shared_source | 1 | 1 gives one source S, 0 gives SA and SB, pair only |
| body | B | name of the body net; the transmission gate's bodies are VSS and VDD |
| tight | 0 | 1 runs the source and drain tracks under the devices, which saves 1.2 to 1.6 um a row |
| order | (none) | source and drain tracks from the tap strip up, for example `DA,SA,SB,DB`, pair only |
| compact | 0 | 1 draws each row of a pair with one shared source as one island, described below |

A parameter that a form does not use must keep its default. Each finger (w / fingers) must be a
multiple of 10 nm and at least 0.3 um wide, because the kit draws dog-bone diffusion under
0.3 um. Under 0.44 um the kit's source and drain Metal1 alone breaks the Metal1 area rule, so
such a device gets its gate contact at the top only and its source and drain Metal1 is extended
downwards.

In the compact form (`compact=1`) the units of a row are not drawn as islands of their own.
Each row is one kit device whose fingers share their diffusion and each carry their own gate
contact at the top. The gates run A B B A over the columns D_A S D_B S D_A, repeated for more
fingers (A B B A A B B A for four fingers of each device on one row), and the second row swaps
A and B. Both centroids still lie at the middle of every row. The dummies stay separate islands
at both row ends with every terminal on the body. Every column drops onto the track of its net,
and every gate rises to the track of its own, so the tracks span only the island and its
dummies. Each column takes a single via1 beside its track instead of the kit's full-height vias,
so neighbouring source and drain columns overlap little on Metal2. The form needs
`shared_source=1`. Each finger is written to the netlist as its own device (`MI1_0` to `MI1_7`
for the first row of a four-finger pair).

| Port | Layer | Net |
|---|---|---|
| drains, sources, gates, A, Y | Metal3 | on their tracks, labelled at the left end |
| body, VDD, VSS | Metal1 | on the tap strip of the first row with that body |

PMOS rows are drawn in an n-well that covers the row and its tap strip.

### mirror

A cascoded current mirror. The reference device A is split into two units and the output
device B into 2 x ratio units, placed symmetrically about the centre of the mirror row
(A B B A for a ratio of 1, B A B B A B for 2). The cascode devices repeat the pattern on a
second row above it, and both rows end in dummies. The reference current enters REF, which
drives the mirror gates and is the drain of the reference cascode, so the reference side is
diode-connected through its cascode. VC biases both cascode gates.

| Parameter | Default | Meaning |
|---|---|---|
| type | nmos | `nmos` (sources and bodies on VSS) or `pmos` (on VDD) |
| w, l | 2.0, 1.0 | total width and length of the reference mirror device, um |
| cascode_w, cascode_l | 2.0, 0.5 | total width and length of the reference cascode device, um |
| ratio | 1 | output to reference current, 1 to 8 |
| fingers | 2 | fingers of each reference device, even, split over its two units |
| dummies | 1 | dummy devices at each end of both rows, 1 to 4 |

| Port | Layer | Net |
|---|---|---|
| REF | Metal3 | reference current input, mirror gates |
| OUT | Metal3 | output current |
| VC | Metal3 | cascode gates |
| VSS or VDD | Metal1 | sources, bodies and dummies |

### ring_ptap and ring_nwell

A closed guard ring whose opening is the given box. `ring_ptap` draws P+ substrate taps and
`ring_nwell` draws N+ taps in an n-well that covers the opening, the ring, and 0.31 um beyond
it. Both carry contacts all round and a Metal1 ring on top.

| Parameter | Default | Meaning |
|---|---|---|
| box | 0,0,4,4 | opening x0,y0,x1,y1 in um |
| width | 0.5 | ring width, um, enough for the contact rows with 0.07 um of diffusion around them |
| rows | 1 | contact rows, 1 to 4 |
| net | VSS or VDD | name of the ring's net, labelled on Metal1 |

### guarded_pair

A pair inside its guard rings. An NMOS pair sits in a substrate ring with its body on VSS. A
PMOS pair sits in an n-well ring with its body on VDD, and that ring sits in a substrate ring.
It takes the pair's parameters, apart from `body`, and `ring_width` (default 0.5 um).

### ladder_segment

A string of n identical rppd units, each drawn by the kit's rppd generator with its body along
x, a tap on every node of the string and a dummy unit at both ends of every row. The straight
form is one row that carries T0 to Tn from the left. The folded form (n even) turns at the
centre tap T(n/2) at its left end, with T(n/2) to Tn on the upper row and T(n/2) down to T0 on
the lower row, so that T(n/2 + m) lies straight above T(n/2 - m) for every m. The taps of both
rows then sit at the same x, and both string ends are at the right. A substrate ring encloses
the rows, and the heads of every dummy are tied to it by Metal1.

| Parameter | Default | Meaning |
|---|---|---|
| w | 2.11 | unit width, 0.53 um to 20 um in steps of 10 nm (the kit allows 0.5 um, but its head Metal2 meets the Metal2 area rule only from 0.53 um) |
| l | 1.0 | unit body length, 0.5 um (the kit's minimum) to 50 um in steps of 10 nm |
| n | 8 | units in the string, 1 to 256 |
| folded | 0 | 1 folds the string at its centre tap, and n must then be even |
| body | B | name of the substrate net, the ring and the dummies |

| Port | Layer | Net |
|---|---|---|
| T0 to Tn | Metal2 | taps, in string order; an inner tap covers the heads of both units it joins |
| B | Metal1 | substrate ring, dummies and the substrate node of every unit |

The default unit is 155.7 Ohm at res_typ, close to the 156 Ohm a unit of the plan's 30 kOhm
ladder. Hand calculations, section Ladder segment resistance, gives the calculation and
compares it with the extracted segment. Magic does not write EXTBlock (GDS 111/0), so the generator records it over
every unit, 0.18 um past the unit's poly on every side (Rppd.d), and `gencell` adds it to the
GDS. Every unit is written to the netlist as `Rk Ta Tb B rppd w=... l=...` and every dummy as
`RDUMk B B B rppd ...`, which is the form that both LVS tools read.

### cmim_array

An array of identical kit `cap_cmim` units with a complete ring of dummy units around the
active ones. The active units are split into groups, and group k is a capacitor with its top
plate on port Tk and its bottom plate on port Bk. It serves the one-shot timing capacitor and
decoupling.

| Parameter | Default | Meaning |
|---|---|---|
| w, l | 5.0 | MIM size of one unit, 2 um to 30 um, a multiple of 10 nm |
| rows, columns | 2 | active units inside the dummy ring, 1 to 16 each |
| groups | all | unit counts of the groups in order, such as `1,2,4,8`, or `all` for one group of every active unit |
| dummy | VSS | net of the dummy units' plates |
| sheet | 0 | 1 draws the sheet form below, for hold capacitors whose bottom plates all go to one net |
| spines | (centred) | with sheet 1, the x of each group's Metal4 spine from the array's centre line, in um, comma separated |

| Port | Layer | Net |
|---|---|---|
| T0, T1, ... | Metal5, spines at the left | top plate of each group |
| B0, B1, ... | Metal5, spines at the right | bottom plate of each group |
| VSS (dummy) | Metal5, last spine at the right | both plates of every dummy unit |

Each group is made of pairs of units that mirror each other through the array centre, so the
centroid of a group with an even count lies on the centre. A group with an odd count takes the
centre unit of an odd by odd array, or one unit of the innermost free pair, which it shares
with another odd group or with a spare unit. Its centroid is then off the centre by half the
spacing of that pair. The remaining pairs are handed out innermost first, each to the group
that still lacks the largest share of its units, and of the innermost pairs left it takes the
one farthest from its own units. Every group therefore spreads from the centre to the edge and
around it. Active units that no group needs are dummies. The active part of `cmim_binary` is
placed as follows (top row first, `-` is the spare unit).

```
3 3 2 3
2 1 - 3
3 0 1 2
3 2 3 3
```

The units sit on one grid, 0.6 um of Metal5 apart in x and one routing channel apart in y. Each
top plate rises on a TopMetal1 pad into the channel above its row. A TopVia1 there takes it
down to a Metal5 island just above the unit, and a Via4 from the island lands on a Metal4 track
of its group low in the channel. Each bottom plate drops on Metal5 to a Metal4 track of its
group high in the channel below its row. Top and bottom tracks therefore share a channel in two
bands, with the dummy net's bottom track between them. The top tracks are 0.2 um wide at a 0.62
um pitch, and the bottom tracks at 0.41 um. Every top track ends on a Metal5 spine of its group
at the left, and every bottom track on a Metal5 spine of its net at the right. The ports are
labelled at the foot of the spines, so you reach both plates of every group on Metal5. A dummy
unit's top plate is tied to its own bottom plate by a TopVia1 just above the unit, and its
bottom plate rides the dummy net's tracks.

Every channel has the height of the fullest one, so that the mirror pairs stay symmetric. The
channel must also keep the TopMetal1 pads 1.64 um (TM1.b) from the top plates of the next row,
which sets a floor of 2.1 um. In `cmim_binary` the fullest channel holds four top and four
bottom tracks and is 4.37 um high, so the row pitch is 10.57 um for a 6.2 um unit (`make
mim-check` prints the pitches).

Both plates of a dummy share one net. signoff's lvs compares the dummies like any other
device. The kit's KLayout deck purges them from the extracted layout, so `rules/klayout_lvs.py`
leaves capacitor lines whose two plates share a net out of its copy of the schematic. Each
group's capacitance is compared with a hand calculation in Hand calculations, section MIM
array capacitance.

The sheet form serves the comparator's hold capacitors, whose bottom plates all sit on VSS. It
takes two columns of active units, and one Metal5 sheet on the dummy net carries every bottom
plate and every dummy unit, so no bottom track or spine is drawn. The units sit as close as the
kit's TopMetal1 over each unit allows (1.64 um wide and 1.64 um apart). A unit of the left
column takes its top plate up into the gap above its row, and a unit of the right column down
into the gap below, each through a TopMetal1 tab and a TopVia1 onto a Metal5 island in a hole of
the sheet. The island runs along the gap to its group's Metal4 spine, and every spine spans the
same heights, so the groups carry alike wiring. The dummy top plates share a TopMetal1 frame
that drops onto the sheet in every gap. Each group's spine is its port Tk, labelled at its foot
on Metal4, and the dummy net is labelled on the sheet. The form refuses any column count but
two, a spine list of the wrong length, spines closer than 0.41 um, and spines that would reach
the dummy ties.

## Layout scripts

A cell that is more than one generator call has a script of its own, `cells/NAME/NAME.tcl`,
which `cells/layout NAME` runs in batch Magic. It writes `NAME.mag`, `NAME.gds`, the `.mag`
views of its subcells and `NAME_layout.spice`, the netlist that the script meant to draw, into
`build/cells/` (or `$LIFTREE_OUT`). Like a generator, it refuses any technology but the kit's.
The sign-off schematic `NAME.spice` comes from the cell's xschem schematic.

### comparator

The sub-ADC's dual-input strong-arm comparator with sampled gates. Each input reaches the gate of
its input pair through a transmission gate, and each held gate (HINP, HINN, HREFP, HREFN) carries
two MIM hold units to VSS. The signal, reference, latch NMOS and latch PMOS pairs are `pair`
generator cells placed as the subcells `comparator_signal_pair`, `comparator_reference_pair`,
`comparator_latch_nmos_pair` and `comparator_latch_pmos_pair`, each one row between dummies. The
input pairs are drawn in the compact form (`compact=1`), one shared-diffusion island of eight
gates A B B A A B B A, and the latch pairs as A B B A units of one finger each. The four pairs
are drawn with `track_step=620`, which puts their Metal3 tracks 0.62 um apart instead of 0.41 um. The tail, the reset switches and the output logic are tight rows without
dummies in their own subcells, as in the pair generator's rows, and their tracks are trimmed (row
key `trim`): each ends just past the outermost via of its net and runs on only as far as the
Metal4 line of that net. Every device size is a variable at the top of the script, so a resize is
an edit of those numbers and a rebuild.

From the bottom up the cell holds:

| Part | Rows | Nets on its tracks |
|---|---|---|
| switch strip | four transmission gates between a dummy at each end, NMOS row on the bottom ring side, PMOS row under its n-well tap strip | INP INN REFP REFN, the held gates, SW and SWB |
| drive strip | the SWB inverter, the clock inverters (CLKB, TCLK), SN = NOR(CLK, READY) and the pass gate from SN to SW | SWB, CLKB, TCLK, SN, SW and the supplies |
| tail | one row upside down, its tap strip on top | TAIL, TCLK |
| reference pair | upside down, its gate tracks facing the tail's tap strip | XN TAIL XP, HREFP HREFN |
| signal pair | on the reference pair's tap strip | XP TAIL XN, HINP HINN |
| latch NMOS pair | its tap strip facing the signal pair's gate tracks | QN XP XN QP |
| n-well ring | reset row upside down, latch PMOS pair, output PMOS row upside down | QN QP VDD XP XN TCLK, QP VDD QN, the outputs |
| output NMOS row | upside down over the n-well ring, its gate tracks facing the ring | OUTP READY NR OUTN |

One substrate ring encloses everything, and its four sides are drawn by four separate calls of
`ring_side`. The drain and tail tracks of both input pairs lie around their shared tap strip, so XP,
XN and TAIL join the two pairs within about 3 um. Metal4 lines join the tracks of a net across the
rows, and a row's track runs on past its units where the line of its net lies outside them.
The drive strip sits between the switch strip and the tail, so SW and SWB reach the switches on
lines 8.4 um and 4.9 um long, and TCLK reaches the tail within about 6 um. CLK and READY come down
to it from the top edge on lines of their own, outside those of the latch. The tail track lies
between the drain tracks in both input pairs, and a VDD track between the latch nodes in the latch
PMOS pair. The latch NMOS pair has QN nearest its tap strip and the latch PMOS pair QP, so the two
latch nodes see the same supplies. XP and XN take the lowest tracks of the reset row, next to its
gate track, so their lines end there.

The QN and QP lines run outside the XP and XN lines from the latch NMOS pair up to the reset row,
where the tail line ends well below them, and step in by 0.42 um over the tap strip that the reset
row shares with the latch PMOS pair. The XP and XN lines keep 0.43 um from the outer VSS shields
and from the latch lines. Because the tracks of the output rows are trimmed, the tracks of a latch
node or output on the left run beside tracks of right-side nets only where they do not overlap,
so the output rows order their tracks to keep every overlapping pair of nets apart except READY
and NR in the output NMOS row.

The four sampling switches are one island each in a strip drawn by `generators/strip.tcl`, all with
the input column on the left and the held column on the right, at one pitch. A dummy at each end
of both rows, tied to its own piece of tap strip on Metal1, gives the outer switches the same
neighbours as the inner ones. Each held column stands under the Metal4 line of its gate, which
drops onto it in the channel and runs straight up through both pairs' gate tracks to the hold
array. The four held gate lines have the same length. A VSS line runs 0.51 um from each of them on
both sides, so every held gate line has the same neighbours, and the lines of every other net
stay outside this band. Tracks of the input stage and the latch that cross the band span it from
side to side, so they cross all four held gate lines alike. The held gate lines also pass over the
drive strip, whose tracks do not all span the band, so the four held gates couple slightly
differently to CLK, CLKB, TCLK, READY, SN, SW and SWB (0.07 fF or less each in the extraction
below).

The drive strip is one strip of `generators/strip.tcl`. The NOR of CLK and READY drives SN, the
SWB inverter stands at the left end and the always-on pass gate from SN to SW at the right end,
mirrored about the middle of the strip. So the SWB and SW columns lie 0.84 um inside their lines
at -4.14 um and 4.14 um, and their channel segments have the same length. The SN segment runs
from the inverter's jumper to the pass gate across the whole band. The pass gate's NMOS gate track
runs on to the VDD line and its PMOS gate track to the right VSS line, where vias tie them on.
The strip has no VSS riser, because the strip generator would run a VSS gate track on to it
across the strip, and its VSS channel segment runs out to both VSS lines instead.

| Line | x, um |
|---|---|
| HREFN, HINP, HINN, HREFP | -1.53, -0.51, 0.51, 1.53 |
| VSS shields | 0, +-1.02, +-2.04 |
| XP, XN | -2.67, 2.67 |
| QN, QP (up to the reset row) | -3.30, 3.30 |
| QN, QP (from the latch PMOS pair up) | -2.88, 2.88 |
| TAIL | +-3.30 |
| TCLK (up to the reset row), OUTP and OUTN (from the output PMOS row up) | +-3.72 |
| SWB, SW (up to the drive strip) | -4.14, 4.14 |
| SN, CLKB (drive strip jumpers) | -3.31, -2.45 |
| NR, READY | -4.56, 4.56 |
| CLK | -5.40 |
| VDD | 5.22 |
| VSS, over the ring sides | +-6.32 |

The hold capacitors are one `cmim_array` block, `comparator_hold`, drawn with `sheet=1`: four rows
of two active units inside a ring of 16 dummy units, two units for each held gate, mirrored through
the array's centre. In this form every bottom plate and every dummy lies on one Metal5 sheet on
VSS, and the units sit as close as TopMetal1 allows (1.64 um wide and 1.64 um apart), 3.28 um apart
in x for a 2 um unit. Each unit of the left column brings its top plate up through a TopMetal1 tab
and a TopVia1 onto a Metal5 island in the gap above its row, and each unit of the right column down
into the gap below, so each gap holds one island from each side. The island runs along the gap to
the Metal4 spine of its group, which `spines` places. The dummies share a TopMetal1 frame that
drops onto the sheet in every gap. The array lies over the devices, flush with the top edge, and
covers the upper 29.8 um of the cell for 2 x 2 um units. Their wiring stays on Metal4 and below,
and the VSS lines over the ring sides tie the sheet down in every gap. The array is 13.04 um wide
for 2 um units, which sets the width of the cell. The end bars of its dummy frame are 0.4 um
shorter than a unit but never under the TopMetal1 width of 1.64 um, which they take for 2 um
units.

| Port | Layer | Where |
|---|---|---|
| INP, INN | Metal4 | bottom edge, under their switch columns |
| REFP, REFN | Metal4 | bottom edge at x = 3.14 um and -3.14 um, where the trim tree delivers them |
| CLK, OUTP, OUTN, READY | Metal4 | top edge |
| VDD | Metal1, Metal4 | n-well ring; the VDD line at the bottom edge, for the slice |
| VSS | Metal1 | substrate ring |

The cell is 13.04 um wide and 53.36 um tall (697 um2 as signoff measures the GDS, `make cells` on
commit d59b322). The extracted netlist holds 78 transistors, every finger counted, of which 12 are
dummies, and 24 MIM units, of which 16 are dummies. The table gives the extracted wiring
capacitance, summed over every capacitor on a net, from `make cells` and `signoff extract
signoff/liftree.toml comparator` on commit d59b322.

| Net | C, fF | Net | C, fF |
|---|---|---|---|
| XP | 11.14 | XN | 11.05 |
| QP | 15.99 | QN | 17.05 |
| TAIL | 12.92 | TCLK | 18.01 |
| HINP | 24.27 | HINN | 24.77 |
| HREFP | 24.04 | HREFN | 25.23 |
| SW | 4.24 | SWB | 3.56 |
| SN | 6.98 | CLKB | 5.96 |
| CLK | 11.50 | READY | 15.63 |
| OUTP | 7.07 | OUTN | 6.42 |
| NR | 7.77 | | |

The held gates carry 18.5 fF to 20.0 fF of it to VSS, mostly the sheet over their lines, and HINP
and HINN couple 2.05 fF into each other along the signal pair's gate tracks, which the gate
columns of the other device cross (HREFP and HREFN 1.61 fF). HREFN carries 1.19 fF more than
HREFP, nearly all of it to VSS, and HINN 0.50 fF more than HINP. The largest couplings are TAIL
to TCLK 3.42 fF, TAIL to XP and to XN 2.65 fF, QN to QP 2.35 fF, QN to XP 2.30 fF, QP to XN 2.10
fF, NR to OUTP 1.96 fF and XP to XN 0.80 fF. SN couples 1.59 fF to TCLK, whose channel segment
lies next to it in the drive strip. QN carries 1.06 fF more than QP, spread over its couplings to
VSS, XP, NR and TCLK, while QP couples 0.36 fF more to VDD.

### Switch strips

The trim tree is drawn from strips, which `generators/strip.tcl` lays out. A strip is one NMOS
row and one PMOS row whose devices stand in the same columns. An island is one kit device of
one or more fingers with `conn_gates 0`, so its fingers share diffusion and each finger has a
gate of its own. A column joins the two rows on Metal2 where both carry one net. Where they
carry different nets (in logic), each part stops at its own level in the channel between the
rows. Each gate is contacted on the outer side of its row and runs on Metal2 to a Metal3 track
row beside it. Nets that join several columns take Metal3 segments in the channel. Segments and
tracks are packed into rows and levels by interval colouring, and two of them share a row
when they keep 0.21 um apart. VSS takes the lowest channel level and VDD the highest, so the
NMOS part of a split column always stops below the PMOS part. The NMOS row sits over a
substrate tap strip and the PMOS row under an n-well tap strip. A strip can be drawn upside
down, and the next strip then shares its tap strip.

A spec names the islands with their column nets and gate nets, the finger widths, the length,
the base and the side extents. `extra` gives x positions that a net's channel segment (or its
gate tracks, for a gate-only net) must reach, for a via from above. `through` gives x positions
that every piece of a net must reach, for a Metal4 jumper from the NMOS gate track through the
channel to the PMOS gate track. A column that joins nothing still grows into the channel to the
Metal2 area rule. `draw` returns the height and every Metal3 piece of every net, so the caller
can land its lines.

### trim_tree

The trim selectors of both sides of one comparator and its two predecoders, in six strips. The
REFP selector takes the right half of each selector strip and the REFN selector the left half,
drawn as its mirror image, so the two reference paths carry the same wiring. Each half holds
three islands of two fingers (one transmission gate each side of a shared node).

| Strip, from the bottom | Islands of each half, from the middle outwards | Gates |
|---|---|---|
| F | predecoder of TRIM3 and TRIM2, and the TRIM4 inverter | |
| E | predecoder of TRIM1 and TRIM0 | |
| A | stage 2 (R0 Q R2), group 0 (T0 R0 T1, T2 R0 T3) | U0 U2, S0 to S3 |
| B | none, group 2 | S0 to S3 |
| C | stage 2 (R1 Q R3), group 1 | U1 U3, S0 to S3 |
| D | stage 3 (X OUT Q), group 3 | TRIM4 and HB, S0 to S3 |
| G | X's loading gates (T16 X T16), Y's loading gate and the series gate to X (T16 Y X), tap 16 to Y (T16 Y T16) | TRIM4 and HB |

A predecoder island holds a NAND and the inverter of its output in three fingers. Metal4
jumpers join each NAND output and each input inverter's output to the gates it drives. The 18
select nets run on Metal5 over the full height, each at its own x, and drop through a Metal4
pad onto their tracks. The lines of the two predecoders alternate, so that a predecoder has a
free Metal4 column for a jumper between two of its drops. Metal4 lines join X (strips D and
G), Q (A to D), R2 (A and B) and R3 (C and D) at 0.26 um, 0.77 um and 1.28 um from the
middle, and the outputs leave strip D at x = +-3.14 um and cross strip G to the top edge,
under the comparator's REFP and REFN. The select drops keep 0.41 um from these lines, and the
nets that strip G and the NMOS side of strip D carry keep clear of the output lines. VSS joins
the substrate tap strips on Metal2 at the left end and VDD the n-well tap strips at the right
end, and VDD leaves the top edge on Metal5.

| Port | Layer | Where |
|---|---|---|
| P0 to P16, N0 to N16 | Metal2 | on the tap's column, in the channel of its strip |
| TRIM0 to TRIM4 | Metal3 | left end of the input's gate track in strip E or F |
| REFP, REFN | Metal4 | top edge |
| VDD | Metal5 | top edge, right |
| VSS | Metal2 | bottom tap strip, left |

The tap ports are reached from above through the channel, which carries no Metal4 at the tap
columns. The cell is 12.02 um wide and 62.26 um tall (749 um2 as signoff measures it, `make
cells` on commit e08958c).

### slice

The comparator slice places the comparator and the trim tree as subcells, the tree under the
comparator, with the n-well over its top tap strip 0.6 um under the comparator's bottom ring
side. A substrate ring around the tree takes the comparator's bottom ring side as its top
side, so one ring encloses both. The tree's REFP and REFN lines run on into
the comparator's pins, and a Metal5 line takes VDD from the tree's top edge across the gap to
the comparator's Metal4 VDD pin at its bottom edge, under the comparator's hold array. The slice
reads both parts from their GDS, because
the comparator's `.mag` views do not hold the kit devices that it places, and the port boxes from
`comparator.pins` and `trim_tree.pins`, which their scripts write.

| Port | Layer | Where |
|---|---|---|
| INP, INN | Metal4 | comparator's bottom edge |
| P0 to P16, N0 to N16, TRIM0 to TRIM4 | as in the trim tree | |
| CLK, OUTP, OUTN, READY | Metal4 | comparator's top edge |
| VDD | Metal1 | comparator's n-well ring |
| VSS | Metal1 | ring, bottom left |

The slice is 13.44 um wide and 116.33 um tall (1568 um2 as signoff measures it, signoff run on
commit 51ef24e), against the 800 um2 of the plan's area budget. `signoff/pending` carries the
difference.

### ladder

The sub-ADC's reference ladder is one folded string of 190 rppd units between the PD switch at
its top end and the always-on foot device at its bottom end. The string is a `ladder_segment`
block (`n=190 folded=1 body=VSS` with the default unit) placed as the subcell `ladder_string`. It
turns at its centre tap, VCM, at the left end. The upper row climbs through TP1 to TP36 and on
through the 59 units of the upper end section, and the lower row falls through TN1 to TN36 and
the 59 units of the lower end section, so TPm lies straight above TNm and both string ends are at
the right. A dummy unit closes each row at both ends, and the substrate ring (VSS) encloses the
rows.

Right of the ring sit the foot device (`ladder_foot`) and then the PD switch (`ladder_switch`),
each one tight `liftree::rows` row without dummies. The foot device's tap strip continues the
lower side of the ring. The switch sits in its own n-well, and its tap strip on VDD reaches left
past the switch, where a Metal3 line rises to the foot device's gate track. A Metal4 line takes
each string end from the head of its last unit to the drain track of its device.

| Part | Size |
|---|---|
| unit | rppd, w 2.11 um, l 1.0 um, 155.70 Ohm at res_typ |
| centre section | 72 units, 36 on each side of VCM, a tap on every unit |
| end sections | 59 units each |
| PD switch `SW` | sg13_lv_pmos, w 12.8 um in 8 fingers, l 0.13 um, gate PD, body VDD |
| foot device `FT` | sg13_lv_nmos, w 4.2 um in 4 fingers, l 0.13 um, gate VDD, body VSS |

The plan draws each end section as a few long segments. Only the body of a segment follows the
resistor corners, and its heads do not, so long segments would move against the centre section
and shift TP36 - TN36 by 5 mV to 6 mV at res_bcs and res_wcs (Hand calculations, section Ladder
current). Each end section is therefore 59 units of the centre's own size, and the switch at its
end stands in for the 60th. Both switches are about 156 Ohm at tt, one unit, so the taps sit at
their ideal voltages. The switch is not made wider, because its off leakage sets the power-down
current.

| Port | Layer | Where |
|---|---|---|
| PD | Metal3 | right end of the switch's gate track |
| TN36 to TN1, VCM, TP1 to TP36 | Metal2 | over the heads of the two units that each tap joins; VCM on the turn at the left end |
| VDD | Metal1 | the switch's n-well tap strip, left of the switch |
| VSS | Metal1 | lower left corner of the substrate ring |

The cell is 222.21 um wide and 6.92 um tall (1544.6 um2 as signoff measures the GDS, on commit
7df1cc8). The sign-off run on that commit (`signoff run signoff/liftree.toml -j 2`) gives these
figures of the extracted ladder, with the rows of `[[bench]] ladder_taps`.

| Corner | Differential error, mV | Tap error, mV | Current, uA | Power-down current, nA | Highest tap in power-down, mV |
|---|---|---|---|---|---|
| tt_typ | 0.13 | 0.34 | 40.13 | 0.65 | 0.011 |
| ss_typ | 0.65 | 0.38 | 40.08 | 0.06 | 0.001 |
| ff_typ | 0.40 | 1.02 | 40.18 | 5.53 | 0.104 |
| worst of 15 | 1.11 (ss_bcs) | 1.12 (ff_wcs) | 37.19 (ss_wcs) to 43.57 (ff_bcs) | 5.53 (ff) | 0.112 (ff_wcs) |
| row | at most 1.5625 | at most 6.25 | 36 to 44 | at most 10 | at most 1 |

The differential error is the worst |V(TPm) - V(TNm) - 2m VDD/192| and the tap error the worst
|V(tap j) - (VDD/2 + j VDD/192)|, both with PD low. In every corner the worst pair is m = 36.
`rules/ladder_check.py` does not serve this cell, because it finds the string by taps named T0 to
Tn, and the ladder's taps are TN36 to TP36 with unlabelled end sections. The string is the
generator's folded form, whose row-end dummies and tap pairs the check covers on
`ladder_folded16`.

## Schematics

A cell that is drawn by hand rather than by one generator has an xschem schematic and symbol
in `cells/CELL/`, built from the kit's device symbols (`sg13g2_pr/sg13_lv_nmos.sym`,
`sg13_lv_pmos.sym`, `rppd.sym` and `cap_cmim.sym`). The schematic's netlist is the cell's sign-off schematic, which signoff's
lvs and `rules/klayout_lvs.py` compare with the layout. `make schematics` (also part of
`make cells`) writes it to `build/cells/CELL.spice` with `cells/netlist`. To open a schematic
in the editor, give it the project's start-up file:

```
xschem --rcfile cells/xschemrc cells/comparator/comparator.sch
```

`cells/xschemrc` sets only the symbol path, so nothing in your own `~/.xschem` is read. The
netlister runs xschem with a home folder of its own under `build/xschem/`, because xschem
writes into `$HOME/.xschem` and crashes when `HOME` is unset. It writes an LVS netlist, in
which every device is an `M` element named `M` followed by its name in the schematic. xschem's
ordinary SPICE netlist names the same devices `X` followed by that name, as the kit's models
are subcircuits. The netlister exits 1 and leaves no netlist when xschem exits with an error
or prints a warning, when a symbol is missing, when the `.subckt` line differs from the
symbol's pins in name or order, when the netlist holds no device, and when a MOS terminal is
alone on its net. The last case catches a wire that was lost in the drawing, which xschem
names `net1` without a warning. A hierarchical schematic is netlisted as its top subcircuit
followed by one subcircuit for each cell it places, and the lone-terminal check is made in
each subcircuit against that subcircuit's own ports. A cell placed in another cell's
schematic is found by the folder under `cells/`, for example `trim_tree/trim_selector.sym`.

### comparator

The comparator is a dual-input strong-arm latch whose four input gates are sampled. Each of
INP, INN, REFP and REFN reaches its gate of the input pairs (HINP, HINN, HREFP, HREFN) through
its own transmission gate, and each held gate carries a `cap_cmim` hold capacitor to VSS. The
four switches and the four capacitors are identical, so the four gates take equal kicks while
the comparator decides, whatever lies behind the switches, and no kick reaches the input pins
or the ladder.

The schematic holds the 51 devices (43 transistors and 8 capacitors) of the reference device list
(`tests/fixtures/comparator_reference.spice`) with its names, nets, W, L and fingers, each
device with labelled pins in one column a group: clock inverters and switch drive, sampling
switches, hold capacitors, input pairs and tail, latch and reset switches, and the output
inverters with the ready detector. The layout's dummies are not drawn, as both LVS tools drop
shorted dummies. `cells/comparator/draw_schematic.py` writes `comparator.sch` from its device
table, so a resize is an edit of the sizes at the top of that script and a rerun of it.

| Group | Devices | W / L, um |
|---|---|---|
| signal pair (HINP, HINN) and reference pair (HREFN on the XP side, HREFP on the XN side) | M1 to M4, 4 fingers | 5 / 0.3 |
| clocked tail, gate TCLK | MT, 4 fingers | 4 / 0.13 |
| latch NMOS and PMOS | M5, M6 and M7, M8, 2 fingers | 1.4 and 0.6 / 0.13 |
| reset switches on QP, QN, XP, XN, gate TCLK | MR1 to MR4 | 0.3 / 0.13 |
| sampling switches, NMOS gate SW, PMOS gate SWB | HPN, HPP and the like | 0.6 and 1.2 / 0.13 |
| hold capacitors, two units a gate | CHP1, CHP2 and the like | 2 x 2 MIM, about 12.6 fF a gate |
| CLK to CLKB, CLKB to TCLK | C1N, C1P and C2N, C2P | 0.45 / 0.9 and 0.8 / 1.6 |
| SN = NOR(CLK, READY) | S1N, S2N, S1P, S2P | 0.3 / 0.6 |
| SWB = NOT SN | S3N, S3P | 0.6 / 1.2 |
| SW = SN through an always-on transmission gate | S4N, S4P | 0.3 and 0.3 / 0.13 |
| output inverters, ready NOR and inverter | MI1N to MRP | 0.6 / 1.2 and 0.3 / 0.6 |

When CLK rises, SN falls. SWB rises through an inverter, and SW falls through the always-on
transmission gate, whose delay matches the inverter's, so the NMOS and PMOS halves of every
switch open together. TCLK rises in the same stage, and the tail turns on once the switches are
open. When CLK falls, TCLK falls and the reset switches precharge the latch. The switches close
once READY has fallen, that is once both outputs are back in reset. While CLK is low the
switches are closed and every gate tracks its source. The comparator and the slice are specified
at VDD 1.2 V and 27 C, at the 15 corners of cornerMOSlv and cornerRES. Below 1.2 V or 27 C at ss,
and at 1.08 V and -40 C at tt, the held input gates do not follow a full-scale input step within
the 6.5 ns reset, and the next decision fails; the project's threshold and settling benches run
at 1.2 V and 27 C only (Design review record, section Supply and temperature of the comparator).

The hold capacitance of a gate is its two MIM units plus the wiring of its held line, which runs
under the Metal5 sheet of the hold array with a VSS line on each side. The MIM units are sized
so that the sum on the extracted cell lies in the 25 fF to 50 fF that the plan's study covered.
A switch whose NMOS half opened before its PMOS half let the switch charge drain back into the
unequal source impedances of the signal and the reference, which moved the threshold at 350 mV
by 6 to 7 mV on the schematic (Design review record, section Review of the second comparator
step, finding D1); the transmission gate in the SW path brought it to 1.2 mV to 2.1 mV at ff, tt and ss.

| Port | Direction | Function |
|---|---|---|
| INP, INN | input | signal, sampled onto HINP and HINN |
| REFP, REFN | input | reference, sampled onto HREFP and HREFN; HREFN drives the XP side |
| CLK | input | low resets and tracks, high holds the gates and evaluates |
| OUTP, OUTN | output | OUTP high when INP - INN > REFP - REFN; both low in reset |
| READY | output | high once either output is high |
| VDD, VSS | supply | 1.2 V and ground |

The ports are in this order in the `.subckt` line, which the symbol sets.

### trim_tree

The trim tree of one comparator picks REFP from the taps P0 to P16 and REFN from the taps N0
to N16, both by the same 5-bit code. A code from 0 to 31 on TRIM4 to TRIM0 puts tap
min(code, 16) of each side on its output. It is drawn in three schematics in
`cells/trim_tree/`, each with its symbol, and holds 170 devices when flattened. Every NMOS is
0.6 um / 0.13 um with its body on VSS, and every PMOS is 1.0 um / 0.13 um with its body on
VDD, each with one finger, the logic included.

`trim_selector` (56 devices) is a tree of 28 transmission gates, each an NMOS and a PMOS
between the same two nets, with the PMOS gate on the complement. The first stage connects tap
T(4g + i) to node R(g) while S(i) is high, the second connects R(g) to node Q while U(g) is
high, and the third connects Q to OUT while H is low. While H is high, T16 reaches OUT through
nodes Y and X across three gates in series, so its path is as long as every other tap's. Y and
X carry the loads of a group node and of Q as well, because the threshold follows the load on
each inner node (design review record, finding S2). Two gates on HB from T16 load Y, and two
more load X, in the place of the off gates on a group node and on Q. The gates on HB are off at
every code from 16 up, so the path of tap 16 is the same for codes 16 to 31, and below code 16
they hold Y and X at T16.

`trim_predecoder` (28 devices) turns A1 and A0 into the one-hot outputs Y0 to Y3 (Yk high
for A1 A0 = k) and their complements YB0 to YB3. It holds two input inverters (A0B, A1B),
four NAND2 gates with the stack nodes NS0 to NS3, and four output inverters.

`trim_tree` places the predecoder XTRIM01 (TRIM1 and TRIM0 to S0 to S3 and SB0 to SB3), the
predecoder XTRIM23 (TRIM3 and TRIM2 to U0 to U3 and UB0 to UB3), one inverter from TRIM4 to HB
and the selectors XREFP and XREFN, which both take TRIM4 as H.

| Port | Direction | Function |
|---|---|---|
| P0 to P16 | input | ladder taps for REFP |
| N0 to N16 | input | ladder taps for REFN |
| TRIM0 to TRIM4 | input | trim code, TRIM0 least significant; codes 16 to 31 select tap 16 |
| REFP, REFN | output | P(min(code, 16)) and N(min(code, 16)) |
| VDD, VSS | supply | 1.2 V and ground |

The ports are in this order in the `.subckt` line. The six files were written by
`cells/trim_tree/draw_schematics.py`, which places the devices in columns by stage and names
the nets with labels. It is not part of the build, and the committed schematics and symbols
are the sources. When you run it again (`python3 cells/trim_tree/draw_schematics.py`), it
overwrites all six files.

### ladder

The schematic draws the string as four vectored rppd instances and the two devices SW and FT.

| Instance | From | Inner nets | To |
|---|---|---|---|
| RT[59:1] | TOP, the switch's drain | UP[58] to UP[1] | TP36 |
| RP[36:1] | TP36 | TP35 to TP1 | VCM |
| RN[36:1] | VCM | TN1 to TN35 | TN36 |
| RB[59:1] | TN36 | DOWN[58] to DOWN[1] | BOT, the foot device's drain |

Each rppd instance sets its own `lvs_format`, so that its line reads `R... n1 n2 VSS rppd w=...
l=...`, the form that both LVS tools read. The kit symbol's own LVS line carries the value as an
unevaluated expression and the fields `$SUB=` and `$[rppd]`. The dummy units are not drawn, as
both LVS tools drop them. Both LVS tools merge the end sections' units in series.

| Port | Direction | Function |
|---|---|---|
| PD | input | high opens the switch, and every tap falls to 0 V with no static current |
| TN36 to TN1 | output | tap TNm at VDD/2 - m x 6.25 mV |
| VCM | output | centre tap at VDD/2 |
| TP1 to TP36 | output | tap TPm at VDD/2 + m x 6.25 mV |
| VDD, VSS | supply | 1.2 V and ground |

The ports are in this order in the `.subckt` line, which the symbol sets. xschem continues so long
a `.subckt` line on `+` lines, which the netlister joins before it compares the ports.

## Checks

| Check | Command | What it judges |
|---|---|---|
| sign-off | `signoff run signoff/liftree.toml` | the kit's DRC, LVS by Magic and netgen, and extraction of every cell in `signoff/liftree.toml`, and every row of the specification |
| KLayout LVS | `make lvs-klayout` | every cell against its netlist in the kit's KLayout deck (`run_lvs.py --run_mode=deep`) |
| pair check | `rules/pair_check.py GDS ...` | the A and B gate centroids of a drawn pair agree within 5 nm, and every row ends in dummies; with `--ends-only VSS,VDD` only the row ends of single devices, stacks, transmission gates and mirrors, whose dummies are the gates on those nets. A row runs along the axis on which diffusion meets its gates, so a cell placed turned or mirrored in the top cell is judged as it is upright, and a gate that diffusion meets on both axes or on neither cannot be checked |
| MIM check | `rules/mim_check.py GDS --groups 1,2,4,8` (`make mim-check` on `cmim_binary`) | the MIM units of an array sit on one grid, every outer position holds a dummy unit, and each group holds the given number of units |
| group capacitance | `benches/mim_capacitance.py` | the group capacitances of the extracted `cmim_binary` at the typical corner against the kit's model |
| mirror ratio | `[[bench]] mirror_ratio` in `signoff/liftree.toml` (`benches/mirror_ratio.sp`) | own rows of the sign-off at every corner: the extracted `mirror` at 10 uA gives 0.98 to 1.02 times its reference current, and `mirror_pmos` 2.94 to 3.06 times |
| comparator benches | `[[bench]] comparator_timing`, `comparator_settling`, `comparator_threshold` and `comparator_offset` in `signoff/liftree.toml` | own rows of the sign-off: decision time, READY delay and energy in the block's timing, also against the block's budgets of 330 ps and 125 fJ, settling of the held input and reference gates of 15 comparators on one input, thresholds at 0, +150 and +350 mV on the first and on repeated firings, and the offset sigma over 40 mismatch samples; see the comparator benches guide in `doc/` |
| comparator testbenches | `tests/test_comparator_testbenches.py` and `tests/test_comparator_settling.py` (in `make test`) | `benches/netlist` writes each xschem testbench into its deck with the comparators on the network of `comparator_case` and every clock in the block's timing, and fails and leaves no deck on a garbled schematic, a missing symbol and a lost wire; the timing deck and the settling script give the expected figures on behavioural comparators, just inside and just past their limits |
| CACE datasheet | `cace comparator.yaml -j 2 -s schematic` in `cace/` | the timing testbench's figures at 1.08, 1.2 and 1.32 V and -40, 27 and 85 C at tt, against the budgets; not part of CI |
| ladder check | `rules/ladder_check.py GDS ...` | a folded ladder segment holds every tap T0 to Tn once, one unit between each two neighbouring taps, a dummy unit beyond both ends of the string, and taps T(n/2 + m) and T(n/2 - m) mirrored across the fold within 5 nm with no tap between them |
| ring check | `rules/ring_check.py GDS` (`make ring-check` on `comparator` and `slice`) | every placement of the comparator sits in a closed substrate ring around all its gates and its n-well, and every row of its pair cells ends in dummy gates tied to the substrate ring or an n-well ring |
| ladder resistance | `make ladder-resistance` | extracts `ladder_folded16` and prints its resistance from T0 to T16 at res_typ (`benches/ladder_resistance.spice`) |
| ladder taps | `[[bench]] ladder_taps` in `signoff/liftree.toml` (`benches/ladder_taps.sp`) | own rows of the sign-off at every corner on the extracted `ladder`: differential error of every tap pair, error of every tap, current with PD low, and current and highest tap with PD high |
| ladder current | `benches/ladder_hand.py --ladder` | the current of the sign-off schematic from the kit's sheet and head resistance and the switches' on-resistance (`benches/ladder_switches.py`), against a sign-off figure given with `--measured` or read with `--values` from `spec/values.csv`; see the hand calculations in `doc/` |
| tests | `make test` | the generators' refusals and outputs, the checks above on good and planted bad inputs, the ladder resistance, the ladder current and the group capacitances against their hand calculations, the ladder's layout, schematic and taps bench (on a stand-in of ideal sources), the ring check on the comparator, and the pair check, the ladder check, the MIM check and KLayout LVS on every built cell |
| comparator schematic | `tests/test_comparator_schematic.py` (in `make test`) | the netlist of `cells/comparator` has the ports in order and exactly the devices, nets, W, L and ng of `tests/fixtures/comparator_reference.spice`, with equal W totals for every connection; netgen with the kit's setup matches the two uniquely without property errors; the rule fails and leaves no netlist on a truncated, garbled or empty schematic, a missing device symbol, pin or wire, and a missing cell symbol |
| trim tree schematic | `tests/test_trim_tree_schematic.py` (in `make test`) | the netlist of `cells/trim_tree` has the ports in order, two selectors and two predecoders, 85 NMOS and 85 PMOS with their W, L, fingers and bodies, 28 paired transmission gates a selector with complementary gates, the number of gates on every control net, five gates on every group node, on Q and on Y and the loads of Q on X, and one three-gate path of working gates from every tap to the output; a switch-level evaluation of the flattened netlist finds, for every code from 0 to 31, exactly one path of three conducting gates from tap min(code, 16) to each output; each of these checks fails on a planted wrong netlist, and the rule fails and leaves no netlist on a lost wire in `trim_selector`, a missing port and a missing `trim_predecoder` symbol |
| planted faults | `[[fault]]` entries in `signoff/liftree.toml` | each patch in `tests/faults/` breaks a generator or the comparator's layout script on purpose, and the pair check, the ladder check, the MIM check or the ring check must fail on the cells it then draws, while both LVS tools still match |
| offset hand calculation | `benches/offset_hand.py` | the offset sigma of the comparator's input stage from the kit's mismatch coefficients and the sign-off schematic, against a Monte Carlo figure given with `--measured` or read from a report; see the hand calculations in `doc/` |
| energy hand calculation | `benches/energy_hand.py` | the energy of one comparator firing from the switched capacitances of the extracted netlist (`build/extracted/comparator.spice` after `signoff extract signoff/liftree.toml comparator`): wiring, gates and junctions of every net that swings, from the kit's oxide, overlap and junction constants, against a simulated figure given with `--measured` or read from a report; see the hand calculations in `doc/` |
| slice thresholds | `[[bench]] slice_threshold` and `slice_trim_ideal` in `signoff/liftree.toml` (`benches/slice_search.py`) | own rows of the sign-off at tt_typ, ss_wcs and ff_bcs on the extracted slice and ladder: thresholds of slices 1, 8 and 15 at code 8 on the first and repeated firings, the trim steps from code 0 to 8 and 8 to 16, and at tt the trim step on the ladder over the step on ideal taps; see the comparator benches guide in `doc/` |
| trim tree and slice layouts | `tests/test_trim_tree_layout.py` (in `make test`) | the ports and devices of the drawn trim tree and slice, the two selector halves mirrored in diffusion, poly, contacts, Metal1 and Metal2, the taps of both sides paired across the middle, the slice refused without its parts, and the strip generator's joins and its refusals of a bad island |
| comparator studies | `benches/comparator_study.py kick`, `width` or `offset` | schematic studies with the bench's reference paths: threshold against extra load on the held signal gates, threshold with the reference pair 20 % wider, and offset sigma with mismatch on one device group at a time; not part of CI |

The cells in `signoff/liftree.toml` are the generators at their defaults and at the sizes that
the comparator will use, with the extremes of the pair's parameters.

| Cell | Generator and parameters |
|---|---|
| pair_nmos, pair_pmos | `pair` at its defaults, NMOS and PMOS |
| pair_input | `pair type=nmos w=4 l=0.2 fingers=4 rows=2`, the comparator's input pair |
| pair_narrow | `pair type=pmos w=0.88 fingers=2`, the narrowest finger with gate contacts at both ends |
| pair_wide | `pair type=pmos w=30 l=0.3 fingers=12 rows=2 dummies=4 shared_source=0` |
| mirror | `mirror` at its defaults |
| mirror_pmos | `mirror type=pmos ratio=3 w=1.2 l=0.5 cascode_w=1.2 cascode_l=0.3` |
| single_nmos | `pair form=single body=VSS` |
| stack_nmos | `pair form=stack body=VSS`, two devices |
| stack_narrow | `pair form=stack type=pmos series=3 w=0.3 fingers=1 body=VDD`, the narrowest finger |
| tgate | `pair form=tgate` |
| tgate_min | `pair form=tgate w=0.3 fingers=1`, the minimum transmission gate |
| ring_ptap, ring_nwell | the rings at their defaults |
| guarded_pair_pmos | `guarded_pair type=pmos`, a PMOS pair in an n-well ring in a substrate ring |
| guarded_pair_input | `guarded_pair type=nmos w=4 l=0.2 fingers=4 rows=2`, the input pair in its substrate ring |
| cmim_array | `cmim_array` at its defaults, four 5 um units in one group inside a ring of 12 dummies |
| cmim_binary | `cmim_array rows=4 columns=4 groups=1,2,4,8`, a binary-weighted array with one spare unit |
| ladder_segment | `ladder_segment` at its defaults, a straight string of 8 units |
| ladder_folded16 | `ladder_segment n=16 folded=1`, a folded string of 16 units |
| comparator, trim_tree, slice, ladder | their layout scripts in `cells/`, against their xschem schematics |

The kit's KLayout deck exits 0 on a mismatch, so `rules/klayout_lvs.py` reads its LVS database
instead, and it fails on any mismatch, a missing report, a crash or a comparison that held no
device. The deck purges devices whose terminals all share one net from the extracted layout
only, so the check drops such dummy lines from its copy of the schematic before comparing: MOS
devices with four equal nets and poly resistors (rppd, rsil, rhigh) whose two ends and substrate
are one net. A
cell that is listed as `liftree-own:klayout_lvs:CELL` in `signoff/pending` is an expected miss,
and the check fails when such a cell matches, so the row is removed.

The MIM check finds the units on the MIM layer (36/0) and fits one grid to their centres,
with medians so that one stray unit cannot move it. A unit's centre must lie within 5 nm of
its grid point and its size within 5 nm of the most common size (`--tolerance` sets both). A
unit belongs to group k when its top plate (MIM) is on a net labelled Tk and its bottom plate
(Metal5) on a net labelled Bk. Every position of the outer ring must hold a unit on no group's
net. The check exits 0 on a pass and 1 with a line for each failure. It exits 2 when it cannot
check, on a missing or unreadable GDS, a layout without MIM or bad options.

The ring check finds every placement of the comparator cell in the hierarchy, the top cell
included (`--cell` names another cell), and judges each one in top-cell coordinates, so any
rotation or mirror is covered. A p+ tap is Activ with pSD outside NWell and off GatPoly. The
n-well and poly of the whole top cell count here, so a neighbour's shape across the ring opens
it. The ring is closed when the holes of one tap shape together hold every gate and every n-well
shape of the placement (tap straps inside the ring split its inside into several holes), and it
must carry at least one contact. An open ring is reported with each gap
where its inside reaches its outer edge, by side and span.

Every cell inside the placement whose name matches `--pair-cells` (default `*pair*`) is taken as
a pair. Its rows follow the diffusion and not the y extents. The row direction is the axis along
which diffusion meets the gates, and diffusion strips that overlap across that axis form one
row, because the pair generator draws every finger on its own Activ island. The first and last
gate of every row must be on the net of the substrate ring or of an n-well ring (an N+ tap shape
in NWell with a hole). Nets are traced through poly, contacts, metals and vias, and a tap joins
its substrate or its well as it does in LVS. A dummy tied to the pair's own body tap therefore
counts as tied to the ring, while a VSS label alone does not.

The ring check prints a line for each placement, numbered by origin x and then y, and exits 0
when all pass and 1 when any fails. It exits 2 when it cannot check, on a missing or unreadable
GDS, no placement of the cell, a placement without a tap around its gates or turned off the 90
degree grid, or bad options. `make test` runs it on the built comparator.

Neither LVS tool compares a cell without devices, so the lone rings are listed misses in both.
The rings are compared with devices inside them in `guarded_pair_pmos` and
`guarded_pair_input`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `generators/` | one Magic Tcl generator a primitive, `lib.tcl` with the shared helpers, `run.tcl` and `gencell` to run one in batch Magic |
| `cells/` | xschem schematics and symbols, one folder a cell, with `xschemrc` and the netlister `netlist` |
| `rules/` | the project's layout checks |
| `benches/` | ngspice benches on extracted netlists, their scripts, the hand calculations and the comparator studies |
| `signoff/` | the sign-off configuration, the locked specification copy and `pending` |
| `tests/` | the tests, their requirements, and the planted faults in `faults/` |
| `doc/` | the design review record, the hand calculations and the comparator benches guide |
