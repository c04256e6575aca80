# Sensor array model

## 1 Model

bench/sgfet_array.spice holds sgfet_array, a behavioural model of one array of sixteen suspended-gate FET cells (W 8 um, L 0.35 um) in parallel. It is a bench model with no kit device, used for both the sensing and the reference array. It has no mismatch and no corners, and it does not follow temperature.

The drain current follows the EKV law, with the forward and reverse terms referred to S and channel-length modulation on top:

    ID = 2 n beta UT^2 [ln^2(1 + exp(VP / 2UT)) - ln^2(1 + exp((VP - VDS) / 2UT))] (1 + lambda |VDS|)
    VP = (VGS - VT) / n,  beta = mu C W / L,  C = e0 / (2 tox / eox + gap)

The gap closes linearly with pressure. The closing per kPa is derived from the other parameters so that C, and with it beta, is exactly 1.4 times larger at 500 kPa. VT and n keep their 0 kPa values, so the current ratio at equal VGS and VDS is exactly 1.4. The pressure is the voltage of the PRESS pin in units of 100 kPa (5 V is 500 kPa), so one run can step it between conversions.

The drain has 2 pF to S. The gate has the 0 kPa capacitance of the sixteen gates (3.8 fF) behind 10 kOhm.

## 2 Parameters

The parameters are global, so that a testbench can use sgfet_vg for its gate bias.

| Parameter | Value | Meaning |
|---|---|---|
| sgfet_tox | 10 nm | oxide on the channel and under the membrane, counted twice |
| sgfet_gap0 | 100 nm | air gap at 0 kPa |
| sgfet_vt | 0.30 V | threshold |
| sgfet_n | 1.5 | slope factor |
| sgfet_mu | 0.04 m2/Vs | electron mobility |
| sgfet_lambda | 0.2 /V | channel-length modulation |
| sgfet_close | 0.0601 nm/kPa | gap closing, derived |
| sgfet_vg | 0.35107 V | gate bias for 3.00 uA at 0 kPa and VDS 0.25 V |

## 3 Testbench

sgfet_iv.sp holds three arrays at VDS 0.25 V: at 0 kPa, at 500 kPa, and at 0 kPa with G at 0 V. It prints their currents and the ratio, repeats the gate sweep that gave sgfet_vg (vg_3ua), and prints the current lost at VDS 0.15 V beyond channel-length modulation (sat_error_150mv_pct).

## 4 Results

The figures below were printed by `signoff sim signoff/vasgate.toml sensor --corner CORNER`, which runs sgfet_iv.sp. The model ignores the corner, and tt, ss_cold and ff_hot print the same values.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| i0_ua | 3.0001 | tt, ss_cold, ff_hot | sensor |
| i500_ua | 4.2001 | tt, ss_cold, ff_hot | sensor |
| ratio | 1.4 | tt, ss_cold, ff_hot | sensor |
| ioff_na | 1.11 | tt, ss_cold, ff_hot | sensor |
| vg_3ua | 0.35107 | tt, ss_cold, ff_hot | sensor |
| sat_error_150mv_pct | 0.86 | tt, ss_cold, ff_hot | sensor |
| cgate_ff | 3.77 | tt, ss_cold, ff_hot | sensor |
