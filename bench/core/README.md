# vasgate_core and vasgate_mirror

## 1 Design

The core holds the two drain regulators, the subtracting mirror and the integrator reset switch. Each regulator is a vasgate_ota_p that compares its array drain with VD and drives the gate of an nfet_01v8_lvt cascode (W 20 um, L 0.5 um, weak inversion). A 2 pF MIM capacitor at each cascode gate sets the loop crossover, and the cascode transconductance into the 2 pF array drain gives the second pole near 6 MHz. The sensing cascode sinks its array current from SUM, and the reference cascode sinks its current from the mirror input. The mirror output sources the copied reference current into SUM, so only the difference current leaves SUM into the integrator. The reset switch is an nfet_01v8_lvt of W/L 10 between OUT and SUM.

The mirror is a 1:1 cascoded pfet_01v8 mirror. Its gate node is driven from IN by an nfet_01v8_lvt source follower, sunk by four times the IBF copy (about 1.3 uA at tt), so IN sits one VGS above the gate (0.80 V at ss_cold). Each main device is four fingers of W 3.5 um, L 11 um (154 um2), placed ABBAABBA. The cascode gates share the main gate node, which puts the main VSD at 0.28 V at ss_cold and 0.40 V at ff_hot and tracks the real 3 uA. The follower loop is compensated by 4.6 pF at IN, which is the dominant pole, with the mirror gate as the second pole.

In sleep the mirror gate and IBF are pulled to VDDA, the follower bias is pulled to VSS, and IN and both cascode sources are precharged to VDDA through long pfet_01v8 switches. The wake-up then runs downhill with the follower in control. The OTAs pull the cascode gates to VSS, which opens both array paths.

## 2 Pins

The pins of the two subcircuits are listed below. vasgate_mirror_open is the same mirror with the follower gate on its own pin (SENSE), for the loop testbench.

| Subcircuit | Pins |
|---|---|
| vasgate_core | VDDA VSS EN VD IBS IBR IBF DS DSS DR DRS SUM OUT RESET |
| vasgate_mirror | VDDA VSS EN IN OUT IBF |
| vasgate_mirror_open | VDDA VSS EN IN SENSE OUT IBF |

## 3 Testbenches

The testbenches feed the core from ideal sources and current sinks. Every array is a 3 uA sink (4.2 uA for the sensing array at 500 kPa) with 2 pF at its drain, and SUM and OUT are held at VCM.

| Testbench | Contents |
|---|---|
| core_dc | operating points at 0 kPa, at 0 kPa with SUM at VDDA - 0.45 V, and at 500 kPa |
| core_loop | Tian probes between DS and DSS and between DR and DRS, at 3 uA and 4.2 uA; the follower loop of a second mirror (vasgate_mirror_open) broken between IN and SENSE; bias sinks at 0.55, 1 and 1.5 of typical, worst case printed |
| core_sleep | EN low, bias sinks, VD, VCM and array currents at zero, average VDDA current from 10 us to 20 us of a transient |

mirror_error_pct is 100 (I(OUT) - I(IN)) / I(IN), where I(OUT) is the current read in the SUM source plus the sensing sink current and I(IN) is the reference sink current. The drain errors are the drain voltages less VD.

## 4 Results

Each figure below was printed by `signoff sim signoff/vasgate.toml BENCH --corner CORNER`, with the vasgate_ota_p of the checkout. All figures are from the schematic.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| mirror_error_pct | 0.0081 | tt | core_dc |
| mirror_error_pct | 0.0063 | ss_cold | core_dc |
| mirror_error_pct | 0.0083 | ff_hot | core_dc |
| mirror_error_top_pct (SUM at VDDA - 0.45 V) | -0.021 | tt | core_dc |
| mirror_error_top_pct (SUM at VDDA - 0.45 V) | -0.025 | ss_cold | core_dc |
| mirror_error_top_pct (SUM at VDDA - 0.45 V) | -0.064 | ff_hot | core_dc |
| drain_s_0kpa_mv, drain_r_0kpa_mv | -0.003, -0.003 | tt | core_dc |
| drain_s_0kpa_mv, drain_r_0kpa_mv | -0.035, -0.035 | ss_cold | core_dc |
| drain_s_0kpa_mv, drain_r_0kpa_mv | 0.019, 0.020 | ff_hot | core_dc |
| drain_s_500kpa_mv | -0.004 | tt | core_dc |
| drain_s_500kpa_mv | -0.036 | ss_cold | core_dc |
| drain_s_500kpa_mv | 0.018 | ff_hot | core_dc |
| diff_500kpa_na | 1199.8 | tt, ss_cold, ff_hot | core_dc |
| mirror_vsd_in_v | 0.334 | tt | core_dc |
| mirror_vsd_in_v | 0.276 | ss_cold | core_dc |
| mirror_vsd_in_v | 0.399 | ff_hot | core_dc |
| mirror_in_v | 1.03 | tt | core_dc |
| mirror_in_v | 0.80 | ss_cold | core_dc |
| mirror_in_v | 1.29 | ff_hot | core_dc |
| idd_core_ua | 12.08 | tt | core_dc |
| pm_drain_deg | 64.6 | tt | core_loop |
| pm_drain_deg | 59.1 | ss_cold | core_loop |
| pm_drain_deg | 67.2 | ff_hot | core_loop |
| fc_drain_mhz | 0.77 | tt | core_loop |
| fc_drain_mhz | 1.02 | ss_cold | core_loop |
| fc_drain_mhz | 0.60 | ff_hot | core_loop |
| pm_mirror_deg | 67.5 | tt | core_loop |
| pm_mirror_deg | 66.3 | ss_cold | core_loop |
| pm_mirror_deg | 67.1 | ff_hot | core_loop |
| idd_sleep_core_na | 0.05 | tt | core_sleep |
| idd_sleep_core_na | 0.04 | ss_cold | core_sleep |
| idd_sleep_core_na | 2.2 | ff_hot | core_sleep |

The worst drain margin in each corner comes from bias at 1.5 of typical, where the crossover is highest. At typical bias the drain margins are 67.7, 61.9 and 70.0 degrees (tt, ss_cold, ff_hot), and at 0.55 of typical they are 70.9, 64.3 and 72.7 degrees.

The table above is from the schematic of the first channel. The sign-off run of commit 8dbb2a7 (`.ci/run`, 2026-12-25) ran the same benches on the extracted core, after the PMOS cascode bias of vasgate_ota_p had been resized for a faster wake. Its figures are given in the following table.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| mirror_error_pct | 0.0080 | 0.0062 | 0.0077 |
| mirror_error_top_pct | -0.021 | -0.025 | -0.064 |
| drain_s_0kpa_mv | -0.001 | -0.025 | 0.026 |
| mirror_vsd_in_v | 0.334 | 0.276 | 0.399 |
| idd_core_ua | 12.47 | 12.50 | 12.44 |
| pm_drain_deg (worst of the bias sweep) | 63.0 | 58.6 | 65.2 |
| fc_drain_mhz | 0.70 | 0.94 | 0.55 |
| pm_mirror_deg (schematic mirror) | 67.5 | 66.3 | 67.2 |

The drain loop margins are 1.6, 0.5 and 2.0 degrees below the table above (tt, ss_cold, ff_hot), which also predates the OTA change, so the wiring and the OTA change are not separated here. pm_mirror_deg stays a schematic figure, because core_loop breaks the follower loop in its own copy of the mirror.

The mismatch run, `signoff sim signoff/vasgate.toml core_dc --corner tt --samples 30`, gave the following statistics over 30 samples.

| Figure | Mean | Sigma |
|---|---|---|
| mirror_error_pct | 0.041 | 0.594 |
| drain_s_0kpa_mv | -0.11 | 1.02 |
| drain_r_0kpa_mv | 0.15 | 1.03 |

The crossings below were run once with `--at`, outside CI. Every figure holds.

| Corner and setting | mirror_error_pct | pm_drain_deg | pm_mirror_deg | idd_sleep_core_na |
|---|---|---|---|---|
| ff_hot, vdd=1.62 | 0.0037 | 67.4 | 67.0 | 2.2 |
| ff_hot, temp=-40 | 0.0147 | 63.9 | 67.8 | 0.06 |
| ss_cold, temp=125 | 0.0047 | 62.9 | 66.2 | 2.1 |
| ss_cold, vdd=1.98 | 0.0165 | 58.8 | 66.4 | 0.06 |

## 5 Limitations

The cascode gates are not driven by a separate replica bias. A replica fed from IBF would move with the bias current (0.55 to 1.5 of typical), while the shared gate tracks the mirror current, and the main VSD stays between 0.27 V and 0.40 V at every corner.

After EN rises, the core settles to within 1.2 nA of its final difference current in about 8.5 us at every corner. The delay comes from the internal bias nodes of vasgate_ota_p, which settle 5 us to 7 us after EN. With ideal regulators the mirror alone settles within 3 us to 4.5 us. This was seen in a transient outside the testbenches and is not printed as a figure.

The bias sinks in core_dc are at their typical value at every corner. core_loop covers 0.55 to 1.5 of typical at every corner, which is pessimistic for a single corner.

## 5 Layout

The core is drawn by layout/vasgate_core.tcl from the PDK's Magic device generators, and `make layout` writes build/layout/vasgate_core.gds. It measures 36,128 um2. Three blocks are stacked, each inside a p+ tap ring on VSS: the mirror with the drain cascodes and the reset switches at the bottom, the sensing drain regulator above it and the reference regulator at the top. Both regulators are drawn by one procedure and differ only in net names. Every device also carries the generator's own tap ring on its bulk net. doc/plots/core_layout.png shows the whole core (`make plot-layout`).

The rows of each block, from the bottom, are given in the following table.

| Block | Row | Devices |
|---|---|---|
| mirror | 1 | xcas_s, xcas_r, xreset, xreset_off, sleep inverter, xfollow, follower bias NMOS |
| mirror | 2 | eight cascodes in ABBAABBA order between two dummies, follower bias PMOS, sleep switches |
| mirror | 3 | eight main devices in ABBAABBA order between two dummies |
| regulator | 1 | six folding sinks, alternating between the two sides |
| regulator | 2 | NMOS bias, NMOS cascodes, enable inverter, sleep clamps |
| regulator | 3 | input pair halves ABBA, tail units on both sides of the bias unit, PMOS cascodes around the load halves placed ABBA, cascode bias, switches |

A is the input side (IN) and B the output side (SUM). The main devices share one n-well on VDDA. Each cascode sits in an n-well tied to its source, shared with its neighbour of the same side. The 4.6 pF MIM capacitor of the mirror stands beside the first two mirror rows, and each 2 pF regulator capacitor beside the PMOS row of its regulator.

Sources and drains leave each device upwards, gates and taps downwards, on metal2 stubs to metal3 tracks in the channels between rows. A net used in more than one channel, and every port, has a vertical metal2 trunk in a spine left of the rings, where the ports are labelled. Quiet nets take the tracks next to their rows and the innermost trunks, with SUM innermost. The supplies and bias nets follow, and the switching nets (EN, RESET, OUT and the inverter outputs) take the outermost trunks. Every mirror unit is drawn with the same stubs, and the tracks of both sides run the whole row in the same channels.

The extracted wiring capacitance of the sensitive nets is given in the following table, from `signoff extract signoff/vasgate_core.toml` on the layout script of commit 8dbb2a7 (2662.8 fF of wiring in all).

| Net | Wiring, fF | Note |
|---|---|---|
| SUM | 43.6 | 5.5 fF of it to OUT, in parallel with Cint |
| mirror_in (IN) | 262.9 | mostly the metal4 run to the 4.6 pF capacitor |
| mirror gate | 139.8 | |
| DS, DR | 5.9, 6.8 | |
| DSS, DRS | 12.3, 12.2 | |
| VD | 37.5 | both regulators |
| gate_s, gate_r | 167.1, 167.5 | down to the cascodes in the mirror block |
| cp of each regulator | 65.7, 67.5 | PMOS cascode bias, sets the wake time |

The layout sign-off, `signoff run signoff/vasgate_core.toml`, checks DRC in the PDK's KLayout deck and Magic's full rules, LVS by Magic and Netgen, and the mirror's systematic error on the extracted core at tt, ss_cold and ff_hot. Its planted fault moves the seventh mirror unit to the input side in a copy of the script, and LVS must catch it. Only capacitance is extracted, so DC figures such as mirror_error_pct are the same as on the schematic.
