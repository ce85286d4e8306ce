# CACE datasheet of the read path's sensing blocks, grouped: rp_ref (reference generator: 4 equalizers and the
# reference gain cell on RBL_ref), rp_rep + rp_sae (the replica column and the sense-enable path it times), and
# rp_iso (the latch's input isolation, kick compensation and input precharge) with the sense amplifier
# sa_strongarm in place. They are measured in ONE read bench because none has a figure of its own: the
# reference's position is only defined against the '0' and '1' lines at the moment SAE rises, SAE's delay only
# on the replica line, and the read margin only at the latch inputs behind rp_iso at that moment. One simulation
# per condition gives every figure (3 x the bench for separate datasheets would measure the same run three times).
# CACE's DUT is rp_iso (netlist/rcx/rp_iso.spice, the extracted cell); the bench (templates/rp_bench.spice,
# benches/read_path/cace/mk_bench.tcl) is the read bench of docs/read_path.md with every other block extracted
# (rp_pre, rp_bleq, rp_ref, rp_rep, rp_sae), the extracted 16-row columns and the extracted sense amplifier - the
# circuit of `make rp-ext-bench`. Limits = the project's rows: read_margin (spec/derived/read_path.tsv),
# read_cycle (spec/spec.tsv, brief), ref_line_gap (spec/derived/rp_ref.tsv), sae_delay (spec/derived/rp_sae.tsv);
# benches/read_path/cace/limits.py checks they agree (tests/t_95_rp_datasheet.sh). CACE's bounds are inclusive:
# ref_line_gap's "> 0" is strict in the table. Results without a limit (value: any) are reported figures.
# Run: make datasheet-read-path (CACE needs PDK_ROOT).
name: rp_iso
description: Read sensing of the 2T gain-cell column - reference generator rp_ref, replica column rp_rep and sense-enable rp_sae, input isolation rp_iso and the latch sa_strongarm - all extracted, in the read bench (16-row column, PMOS precharge to VDD)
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
  RBL: {description: read bit line (rp_iso input), type: signal, direction: inout}
  RBLREF: {description: reference line from rp_ref (rp_iso input), type: signal, direction: inout}
  INP: {description: latch input, RBL side, type: signal, direction: output}
  INN: {description: latch input, RBL_ref side, type: signal, direction: output}
  ISO: {description: isolation gate (nfet), from rp_sae, type: digital, direction: input}
  ISOB: {description: isolation gate (pfet), from rp_sae, type: digital, direction: input}
  PC: {description: precharge phase (input precharge), type: digital, direction: input}
  SAE: {description: sense enable from rp_sae (kick-compensation capacitors), type: digital, direction: input}
  VDD: {description: supply 1.62 to 1.98 V, type: power, direction: inout}
  VSS: {description: ground, type: ground, direction: inout}

default_conditions:
  vdd: {description: supply voltage, display: VDD, unit: V, typical: 1.8}
  corner: {description: process corner, display: Corner, typical: tt}
  temperature: {description: ambient temperature, display: Temp, unit: °C, typical: 27}

parameters:
  read:
    display: read of a weak '0' (0.9 V over 0.8 V '0's) and a '1' (VDD over fresh '1's), cycle 2 of the read bench, worst of the two
    description: templates/read.sch; the held read bench of make rp-ext-bench (docs/read_path.md session 6)
    unit: mV
    spec:
      read_margin:
        display: differential at the latch inputs at SAE, signed towards the right answer (wrong read <= 0) - rp_iso + sa_strongarm
        unit: mV
        minimum: {value: 50, fail: true}
      read_cycle:
        display: t_wl + t_dev + t_sa + t_pre (1e9 ns = no right decision, censored >8.5 ns)
        unit: ns
        maximum: {value: 10, fail: true}
      sae_delay:
        display: RWL at VDD/2 to SAE at VDD/2 - rp_rep + rp_sae
        unit: ns
        minimum: {value: any}
        maximum: {value: 6.85, fail: true}
      ref_line_gap:
        display: reference between the lines at SAE, min of the two gaps below - rp_ref
        unit: mV
        minimum: {value: 0, fail: true}
      ref_gap_0:
        display: V(RBL) - V(RBL_ref) at SAE, '0' read
        unit: mV
        minimum: {value: any}
        maximum: {value: any}
      ref_gap_1:
        display: V(RBL_ref) - V(RBL) at SAE, '1' read
        unit: mV
        minimum: {value: any}
        maximum: {value: any}
      ref_snref:
        display: reference storage node SNREF at SAE (lower of the two reads)
        unit: V
        minimum: {value: any}
        maximum: {value: any}
      ref_rblref:
        display: RBL_ref at SAE (lower of the two reads)
        unit: V
        minimum: {value: any}
        maximum: {value: any}
      sa_losing_peak:
        display: highest level of the losing latch output in the read (a right read keeps it below VDD/2)
        unit: V
        maximum: {value: any}
    tool:
      ngspice: {template: read.sch, format: ascii, suffix: .data, variables: [read_margin, read_cycle, sae_delay, ref_line_gap, ref_gap_0, ref_gap_1, ref_snref, ref_rblref, sa_losing_peak]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    # plots: drawn by benches/read_path/cace/rp_plot.py from the run (run_cace.sh), in the datasheet units
