name: comparator
description: Dual-input strong-arm comparator of the bsadc sub-ADC, fired in the block's timing
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: liftree
  license: Apache 2.0

paths:
  root: ..
  schematic: cells/comparator
  netlist: build/cace/netlist
  runs: build/cace/runs
  documentation: build/cace/doc

pins:
  INP:
    description: Signal input, positive
    direction: input
    type: signal
  INN:
    description: Signal input, negative
    direction: input
    type: signal
  REFP:
    description: Reference input, positive
    direction: input
    type: signal
  REFN:
    description: Reference input, negative
    direction: input
    type: signal
  CLK:
    description: Low resets, high evaluates
    direction: input
    type: digital
  OUTP:
    description: High when INP - INN > REFP - REFN
    direction: output
    type: digital
  OUTN:
    description: High when INP - INN < REFP - REFN
    direction: output
    type: digital
  READY:
    description: High once either output is high
    direction: output
    type: digital
  VDD:
    description: Supply
    direction: inout
    type: power
  VSS:
    description: Ground
    direction: inout
    type: ground

default_conditions:
  vdd:
    display: VDD
    description: Supply voltage
    unit: V
    typical: 1.2
  temperature:
    display: Temperature
    description: Junction temperature
    unit: °C
    typical: 27
  corner:
    display: Corner
    description: Process corner of the MOS devices
    typical: tt

parameters:
  comparator_timing:
    display: Decision time and energy
    description: The comparator_timing testbench, four comparators fired twice in the block's timing
    spec:
      decision_25mv_ps:
        display: Decision at 25 mV
        description: CLK rising to the rising output, worst of both signs and both firings
        unit: ps
        maximum:
          value: 330
      decision_1mv_ps:
        display: Decision at 1 mV
        unit: ps
        maximum:
          value: any
      ready_25mv_ps:
        display: READY at 25 mV
        unit: ps
        maximum:
          value: any
      energy_25mv_fj:
        display: Energy per firing at 25 mV
        description: VDD charge of one cycle plus the CLK charge while high, times VDD
        unit: fJ
        maximum:
          value: 125
    tool:
      ngspice:
        template: comparator_timing.sch
        format: ascii
        suffix: .data
        variables: [decision_25mv_ps, decision_1mv_ps, ready_25mv_ps, energy_25mv_fj]
    conditions:
      vdd:
        minimum: 1.08
        typical: 1.2
        maximum: 1.32
      temperature:
        minimum: -40
        typical: 27
        maximum: 85
      corner:
        typical: tt
