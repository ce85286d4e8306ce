# CACE datasheet of the WBL driver (blocks/wbl_drv.tcl, docs/wbl_drv.md). Limits are the project's
# spec/derived/wbl_drv.tsv limits (tests/t_85_wbl_drv.sh checks they agree, benches/wbl_drv/cace/limits.tcl).
# Run: make datasheet-wbl-drv (benches/wbl_drv/cace/run_cace.sh builds the CACE project under
# build/wbl_drv/cace: netlists from signoff/extract_rc.sh and the xschem sign-off netlist, the column load
# cut from the extracted 16x16 array; CACE needs PDK_ROOT set).
name: wbl_drv
description: Two-stage Miller op-amp follower with pass switch and pull-down driving one write bit line (WBL) of the 16x16 2T gain-cell array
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
  VIN: {description: write-'1' reference input (VDD - 0.45 V), type: signal, direction: input}
  VOUT: {description: follower output, type: signal, direction: output}
  WBL: {description: write bit line, type: signal, direction: inout}
  IBIAS: {description: bias current input (5 uA into the block), type: signal, direction: input}
  SW0: {description: pull-down gate (write '0' and idle), type: digital, direction: input}
  SW1B: {description: pass-switch gate, active low (write '1'), type: digital, direction: input}
  VDD: {description: supply 1.62 to 1.98 V, type: power, direction: inout}
  VSS: {description: ground, type: ground, direction: inout}

default_conditions:
  vdd: {description: supply voltage, display: VDD, unit: V, typical: 1.8}
  corner: {description: process corner, display: Corner, typical: tt}
  temperature: {description: ambient temperature, display: Temp, unit: °C, typical: 27}

parameters:
  wbl_follow_headroom:
    display: VDD - top of usable follower range
    description: VDD minus the top of the input range where |VOUT - VIN| <= 10 mV
    unit: V
    spec:
      hr:
        maximum: {value: 0.42, fail: true}
    tool:
      ngspice: {template: headroom.sch, format: ascii, suffix: .data, variables: [hr]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    plot:
      headroom_vs_vdd: {type: xyplot, xaxis: vdd, yaxis: hr}

  wbl_drv_dc_gain:
    display: open-loop DC gain at VIN = VDD - 0.45 V
    unit: dB
    spec:
      a0:
        minimum: {value: 40, fail: true}
    tool:
      ngspice: {template: dcgain.sch, format: ascii, suffix: .data, variables: [a0]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}

  wbl_drv_pm:
    display: phase margin with the WBL column load
    unit: deg
    spec:
      pm:
        minimum: {value: 60, fail: true}
    tool:
      ngspice: {template: pm.sch, format: ascii, suffix: .data, variables: [pm]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    plot:
      pm_vs_temperature: {type: xyplot, xaxis: temperature, yaxis: pm}

  wbl_settle:
    display: WBL settling to 10 mV of its level (write '1' and '0')
    unit: ns
    spec:
      ts:
        maximum: {value: 9.0, fail: true}
    tool:
      ngspice: {template: settle.sch, format: ascii, suffix: .data, variables: [ts]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    plot:
      settle_vs_vdd: {type: xyplot, xaxis: vdd, yaxis: ts}

  wbl_drv_offset_3sigma:
    display: input offset, 3 sigma of 40 fixed-seed MC samples
    unit: mV
    spec:
      s3:
        maximum: {value: 30, fail: true}
    tool:
      ngspice: {template: offset.sch, format: ascii, suffix: .data, variables: [s3]}
    conditions:
      vdd: {enumerate: [1.8]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}

  wbl_drv_iq:
    display: quiescent current per column (bias branch included)
    unit: uA
    spec:
      iq:
        maximum: {value: 100, fail: true}
    tool:
      ngspice: {template: iq.sch, format: ascii, suffix: .data, variables: [iq]}
    conditions:
      vdd: {enumerate: [1.62, 1.8, 1.98]}
      corner: {enumerate: [tt, ss, ff, sf, fs]}
      temperature: {enumerate: [27, 85]}
    plot:
      iq_vs_vdd: {type: xyplot, xaxis: vdd, yaxis: iq}
