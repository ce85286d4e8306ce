# CACE datasheet of the latch sense amplifier (blocks/sa.tcl, docs/sa.md). Limits are the project's:
# sa_offset_3sigma and sa_resolve from spec/spec.tsv, sa_resolve_time from spec/derived/sa.tsv
# (benches/sa/cace/limits.tcl checks they agree; CACE's maximum is inclusive, the brief's offset limit "< 30 mV"
# is strict: the project's spec check holds that one). Run: make datasheet-sa (benches/sa/cace/run_cace.sh builds
# the CACE project under build/sa/cace from the extracted C+R netlist of signoff/extract_rc.sh).
name: sa_strongarm
description: StrongARM latch sense amplifier, NMOS (LVT) common-centroid input pair in a p+ guard ring, for the 2T gain-cell read path (RBL against RBL_ref)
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
  CLK: {description: sense enable (high = evaluate, low = reset), type: digital, direction: input}
  INP: {description: RBL input, type: signal, direction: input}
  INN: {description: RBL_ref input, type: signal, direction: input}
  QP: {description: decision output, high when INP > INN (low in reset), type: digital, direction: output}
  QM: {description: decision output, high when INP < INN (low in reset), type: digital, direction: output}
  OUTP: {description: latch node (reset high), type: signal, direction: output}
  OUTM: {description: latch node (reset high), type: signal, direction: output}
  VDD: {description: supply 1.62 to 1.98 V, type: power, direction: inout}
  VSS: {description: ground, type: ground, direction: inout}

default_conditions:
  vdd: {description: supply voltage, display: VDD, unit: V, typical: 1.8}
  corner: {description: process corner, display: Corner, typical: tt}
  temperature: {description: ambient temperature, display: Temp, unit: °C, typical: 27}

parameters:
  sa_offset_3sigma:
    display: input offset abs(mean) + 3 sigma, 40 fixed-seed MC samples, Vcm = VDD - 0.15 V
    description: bisection on INP - INN (6 steps over +/-24 mV), kit mismatch (CORNER_mm)
    unit: mV
    spec:
      'off':   # quoted: YAML 1.1 reads a bare off as the boolean false
        maximum: {value: 30, fail: true}
    tool:
      ngspice: {template: offset.sch, format: ascii, suffix: .data, variables: ['off']}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    # plots: drawn by benches/read_path/cace/rp_plot.py from the run (run_cace.sh), in the datasheet units

  sa_resolve:
    display: smallest input difference every MC sample resolves (max |Vos| of 40 samples)
    unit: mV
    spec:
      res:
        maximum: {value: 50, fail: true}
    tool:
      ngspice: {template: resolve.sch, format: ascii, suffix: .data, variables: [res]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}

  sa_resolve_time:
    display: CLK to output at VDD/2, 50 mV input of either polarity, Vcm = VDD - 0.15 and VDD - 0.72 V (worst)
    unit: ns
    spec:
      tres:
        maximum: {value: 1.5, fail: true}
    tool:
      ngspice: {template: resolve_time.sch, format: ascii, suffix: .data, variables: [tres]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    # plots: drawn by benches/read_path/cace/rp_plot.py from the run (run_cace.sh), in the datasheet units
