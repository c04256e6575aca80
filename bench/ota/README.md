# OTA block results

## 1 Design

vasgate_ota_p and vasgate_ota_n are single-stage folded-cascode OTAs compensated by their load. Both take a sink current on IB at the drain of their own pfet_01v8 diode and mirror it at fixed ratios, so every branch scales with the bias. EN low pulls OUT to VSS and every bias gate to its off rail.

vasgate_ota_p has a pfet_01v8 input pair (W 40 um, L 2 um, own well at the tail) that works with its inputs at VD. Its tail is 4 x IB, its folding sinks 3 x IB a side and its output mirror is a low-voltage PMOS cascode. vasgate_ota_n has an nfet_01v8_lvt input pair (W 20 um, L 2 um), a 5 x IB tail, 4 x IB folding sources a side and a low-voltage NMOS cascode mirror. In both OTAs the PMOS cascode gates come from a self-cascode replica of the pfet_01v8, so the cascode bias follows the real threshold.

The pins are listed in the following table.

| Pin | vasgate_ota_p | vasgate_ota_n |
|---|---|---|
| VDDA, VSS | supply, ground | supply, ground |
| EN | enable, high = on | enable, high = on |
| INP, INN | inputs, OUT rises with INP | inputs, OUT rises with INP |
| OUT | output | output |
| IB | bias sink, 0.25 uA | bias sink, 1.0 uA (integrator) or 0.35 uA (buffer) |

## 2 Testbenches

Both testbenches take IB, VD and VCM from the real vasgate_bias, so the bias falls and rises with each corner as it will in the channel. Loop gain is read with the Tian probe on a unity-gain follower broken at INN. In bench ota_p a 0.4 V source in the feedback sets OUT at the cascode gate level, and the OTA drives 2 pF. In bench ota_n the integrator amplifier (IB = IBI, INP = VCM) and the buffer (IB = IBB, INP from a source at VCM and at VDDA - 0.25 V) each drive 1 pF and 3 pF.

Output swing is the range over which the follower keeps 40 dB of loop gain. For the integrator amplifier it is taken while OUT sources 1.33 uA. Supply current includes the IB current, which the OTA draws from its own VDDA. Sleep current is taken from a transient with the bias and the OTAs disabled, and includes the disabled bias.

## 3 Results

The figures below were printed by `signoff sim signoff/vasgate.toml ota_p ota_n --corner tt,ss_cold,ff_hot`. The ota_p rows and both sleep rows come from such a run on 2026-12-25, after the PMOS cascode bias of vasgate_ota_p was resized for a faster wake and the sleep average was moved to 20 to 24 us of the transient. The other rows are from the earlier run of the first channel, and the ota_n rows of this run agree with them within 0.3 dB, 0.01 MHz and 0.1 degree.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| ota_p_gain_db | 82.7 | 80.9 | 83.4 | ota_p |
| ota_p_ugf_mhz (2 pF) | 0.57 | 0.43 | 0.79 | ota_p |
| ota_p_pm_deg (2 pF) | 70.1 | 68.8 | 70.0 | ota_p |
| ota_p_offset_mv (systematic) | 0.005 | -0.017 | 0.019 | ota_p |
| ota_p_idd_ua | 2.35 | 1.47 | 3.89 | ota_p |
| ota_p_out_min_v | 0.23 | 0.18 | 0.32 | ota_p |
| ota_p_out_max_v | 1.64 | 1.49 | 1.78 | ota_p |
| ota_p_sleep_na (with bias) | 0.047 | 0.035 | 2.5 | ota_p |
| ota_n_integ_1p_gain_db | 82.4 | 80.6 | 82.3 | ota_n |
| ota_n_integ_1p_ugf_mhz | 6.65 | 4.79 | 8.77 | ota_n |
| ota_n_integ_1p_pm_deg | 70.1 | 71.7 | 69.1 | ota_n |
| ota_n_integ_3p_pm_deg | 82.3 | 83.0 | 81.9 | ota_n |
| ota_n_buf_low_1p_gain_db | 79.1 | 77.1 | 79.4 | ota_n |
| ota_n_buf_low_1p_ugf_mhz | 2.69 | 1.95 | 3.55 | ota_n |
| ota_n_buf_low_1p_pm_deg | 70.3 | 71.4 | 69.9 | ota_n |
| ota_n_buf_low_3p_pm_deg | 82.7 | 83.1 | 82.5 | ota_n |
| ota_n_buf_top_1p_gain_db | 64.0 | 69.4 | 50.6 | ota_n |
| ota_n_buf_top_1p_pm_deg | 66.1 | 66.8 | 66.9 | ota_n |
| ota_n_buf_top_3p_pm_deg | 80.9 | 81.3 | 81.2 | ota_n |
| ota_n_pm_deg (worst case) | 66.1 | 66.8 | 66.9 | ota_n |
| ota_n_integ_offset_mv (systematic) | -0.006 | 0.003 | -0.014 | ota_n |
| ota_n_buf_offset_mv (systematic) | -0.015 | -0.002 | -0.027 | ota_n |
| ota_n_integ_idd_ua | 10.11 | 6.41 | 16.59 | ota_n |
| ota_n_buf_idd_ua | 3.56 | 2.27 | 5.82 | ota_n |
| ota_n_buf_out_min_v | 0.36 | 0.42 | 0.32 | ota_n |
| ota_n_buf_out_max_v | 1.63 | 1.48 | 1.77 | ota_n |
| ota_n_integ_out_max_v (sourcing 1.33 uA) | 1.58 | 1.44 | 1.70 | ota_n |
| ota_n_sleep_na (two OTAs with bias) | 0.070 | 0.052 | 5.6 | ota_n |

The random offset was taken from 100 mismatch samples of the kit models at tt, with an ideal IB source and the OTA as a follower. These runs were made outside signoff, because a bench without a sampled row cannot switch mismatch on.

| Figure | Value | Corner | Run |
|---|---|---|---|
| ota_p random offset, sigma | 1.24 mV (pair alone 0.93 mV) | tt | 100 samples, IB 0.25 uA |
| ota_n random offset, sigma | 1.71 mV | tt | 100 samples, IB 1.0 uA |
| ota_n random offset, sigma | 1.71 mV | tt | 100 samples, IB 0.35 uA |

## 4 Notes

Note that VD and VCM come from divider taps of a few hundred kOhm. Without the 2 pF decoupling inside vasgate_bias, the input pairs couple their tail nodes into the taps, and the integrator margin into 1 pF falls from 70 to 55 degrees at tt.

The buffer gain at VDDA - 0.25 V is lowest at ff_hot (51 dB), where the replica gives the folding sources more VSD than they need. The buffer output at 500 kPa stays near 1.26 V at ff_hot, well inside that range.
