# CACE datasheet of the read-bit-line precharge: rp_pre (the PMOS precharge to VDD, one per line) together with
# rp_bleq (the equalizer that joins RBL, RBL_ref and RBL_rep in the same phase) - grouped because neither has a
# figure alone: the three rp_pre and the rp_bleq bring the three lines back together, and what a user needs
# (how long the precharge takes, what level and what line difference it leaves) is their joint result.
# CACE's DUT is rp_pre (netlist/rcx/rp_pre.spice, the extracted cell); the bench (templates/rp_bench.spice,
# benches/read_path/cace/mk_bench.tcl) is the read bench of docs/read_path.md with every other block extracted
# too (rp_bleq, rp_ref, rp_rep, rp_sae, rp_iso), the extracted 16-row columns and the extracted sense amplifier.
# Limits = the project's rows rbl_precharge_time (spec/derived/rp_pre.tsv) and rbl_eq_residual
# (spec/derived/rp_bleq.tsv); benches/read_path/cace/limits.py checks they agree (tests/t_95_rp_datasheet.sh).
# Results without a limit (value: any) are reported figures. Run: make datasheet-read-path (CACE needs PDK_ROOT).
name: rp_pre
description: Read-bit-line precharge (rp_pre, PMOS to VDD, x3 lines) with the bit-line equalizer rp_bleq, in the extracted read path of the 16-row 2T gain-cell column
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
  RBL: {description: read bit line (one rp_pre per line - RBL, RBL_ref, RBL_rep), type: signal, direction: inout}
  PCB: {description: precharge gate, active low (PC's complement from the controller), type: digital, direction: input}
  VDD: {description: supply 1.62 to 1.98 V, type: power, direction: inout}
  VSS: {description: ground (guard ring), type: ground, direction: inout}

default_conditions:
  vdd: {description: supply voltage, display: VDD, unit: V, typical: 1.8}
  corner: {description: process corner, display: Corner, typical: tt}
  temperature: {description: ambient temperature, display: Temp, unit: °C, typical: 27}

parameters:
  precharge:
    display: precharge after a 7 ns read of a stored '1' (restore 7.1 ns, PC falls 8.7 ns), worst of the two column backgrounds
    description: templates/precharge.sch; the read bench's cycle 1 and the precharge that follows it
    unit: ns
    spec:
      rbl_precharge_time:
        display: restore start to all three lines within 50 mV of VDD (and staying there)
        unit: ns
        minimum: {value: any}
        maximum: {value: 1.5, fail: true}
      rbl_eq_residual:
        display: abs(V(RBL) - V(RBL_ref)) at the end of the precharge (rp_bleq)
        unit: mV
        maximum: {value: 5, fail: true}
      rbl_eq_residual_rep:
        display: abs(V(RBL_rep) - V(RBL_ref)) at the end of the precharge
        unit: mV
        maximum: {value: any}
      rbl_pre_dev:
        display: largest abs(V(line) - VDD) at the end of the precharge
        unit: mV
        maximum: {value: any}
      rbl_pre_over:
        display: highest line level above VDD during the precharge
        unit: mV
        maximum: {value: any}
      rbl_pre_start:
        display: lowest line level at the restore start (what the precharge starts from)
        unit: V
        minimum: {value: any}
        maximum: {value: any}
    tool:
      ngspice: {template: precharge.sch, format: ascii, suffix: .data, variables: [rbl_precharge_time, rbl_pre_dev, rbl_pre_over, rbl_pre_start, rbl_eq_residual, rbl_eq_residual_rep]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    # plots: drawn by benches/read_path/cace/rp_plot.py from the run (run_cace.sh), in the datasheet units
