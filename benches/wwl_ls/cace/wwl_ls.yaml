# CACE datasheet of the capacitive WWL level shifter (blocks/wwl_ls.tcl, docs/wwl_ls.md). The rows are the
# block's rows of spec/spec.tsv (wwl_underdrive) and spec/derived/wwl_ls.tsv with the same limits
# (tests/t_80_wwl_ls.sh checks they agree: benches/wwl_ls/cace/limits.py).
# Run: make datasheet-wwl-ls (benches/wwl_ls/cace/run_cace.sh builds the CACE project under build/wwl_ls/cace
# from the block's extraction and sign-off netlist and the WWL0 load cut from the extracted 16x16 array).
# Mismatch: each condition runs seeds 1..2 (both data patterns); the project's own full form (make wwl-ls)
# runs 40 seeds and is the gate (spec_check).
name: wwl_ls
description: Capacitive WWL level shifter and row driver - drives one write word line of the 16x16 2T gain-cell array from VDD to about -300 mV during a write
commit: N/A
PDK: sky130A
cace_format: 5.2

authorship:
  designer: ucharge-tiles
  company: ucharge-tiles
  creation_date: 2026-12-16
  license: Apache 2.0

paths:
  root: .
  schematic: xschem
  magic: magic
  netlist: netlist
  templates: templates
  documentation: documentation
  runs: runs

pins:
  WE: {description: write enable (logic), type: digital, direction: input}
  SEL: {description: row select (logic), type: digital, direction: input}
  WWL: {description: 'write word line: VDD in hold, about -300 mV during a write', type: signal, direction: output}
  VDD: {description: supply 1.62 to 1.98 V, type: power, direction: inout}
  VSS: {description: ground, type: ground, direction: inout}

default_conditions:
  vdd: {description: supply voltage, display: VDD, unit: V, typical: 1.8}
  corner: {description: process corner, display: Corner, typical: tt}
  temperature: {description: ambient temperature, display: Temp, unit: °C, typical: 27}

parameters:
  wwl_underdrive:
    display: WWL level during the 10 ns write pulse (WE + 1.5 ns .. WE fall)
    description: lowest and highest far-end WWL0 level over the pulse, both data patterns, seeds 1..2
    unit: mV
    spec:
      wwl:
        minimum: {value: -360, fail: true}
        maximum: {value: -240, fail: true}
    tool:
      ngspice: {template: wwl_bench.sch, format: ascii, suffix: .data, variables: [wwl, wwl, null, null, null, null]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    plot:
      underdrive_histogram: {type: histogram, xaxis: wwl}   # two values (lowest, highest) per run: an x-y plot over VDD cannot pair them

  wwl_droop:
    display: WWL droop over the write pulse
    unit: mV
    spec:
      droop:
        maximum: {value: 15, fail: true}
    tool:
      ngspice: {template: wwl_bench.sch, format: ascii, suffix: .data, variables: [null, null, droop, null, null, null]}
    conditions:
      vdd: {enumerate: [1.62, 1.98]}
      corner: {enumerate: [tt, ss, ff]}
      temperature: {enumerate: [27, 85]}

  wwl_settle:
    display: WE rise to WWL within 15 mV of its level
    unit: ns
    spec:
      tset:
        maximum: {value: 1.5, fail: true}
    tool:
      ngspice: {template: wwl_bench.sch, format: ascii, suffix: .data, variables: [null, null, null, tset, null, null]}
    conditions:
      vdd: {enumerate: [1.62, 1.98]}
      corner: {enumerate: [tt, ss, ff]}
      temperature: {enumerate: [27, 85]}

  wwl_restore:
    display: WE fall to WWL above VDD - 0.1 V
    unit: ns
    spec:
      trst:
        maximum: {value: 1.5, fail: true}
    tool:
      ngspice: {template: wwl_bench.sch, format: ascii, suffix: .data, variables: [null, null, null, null, trst, null]}
    conditions:
      vdd: {enumerate: [1.62, 1.98]}
      corner: {enumerate: [tt, ss, ff]}
      temperature: {enumerate: [27, 85]}

  wwl_energy:
    display: energy per write (write and restore, from the block's VDD)
    unit: fJ
    spec:
      efj:
        maximum: {value: 1200, fail: true}
    tool:
      ngspice: {template: wwl_bench.sch, format: ascii, suffix: .data, variables: [null, null, null, null, null, efj]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff]}
      temperature: {enumerate: [27, 85]}
    plot:
      energy_vs_vdd: {type: xyplot, xaxis: vdd, yaxis: efj}
