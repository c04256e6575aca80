# vasgate_sh

## 1 Design

vasgate_sh samples the integrator output (IN) onto a hold node and buffers it to OUT. The sample switch is an nfet_01v8_lvt (W 6 um, L 0.35 um) in parallel with a pfet_01v8 (W 16 um, L 0.2 um). The pfet n-well is tied to the hold node, so the pfet has no body effect while it conducts and the switch stays above 74 uS over 0.6 to 1.4 V at ss_cold, where a plain transmission gate is off between about 0.8 and 1.1 V. Neither device is at minimum length. The kit's lvt threshold falls with length up to about 0.35 um, so the longer nfet conducts more in the middle of the window for the same junction area. The pfet at L 0.15 leaked 3.25 nA off the hold node at 1.62 V and 125 C, where its gate is only 0.22 V above a 1.4 V hold (design failures, note 12). The well is never tied to IN: in HOLD the integrator is reset to VCM while the hold node stays up to 0.6 V higher, and a well on IN would forward-bias the hold-side p+ junction and discharge Chold.

Chold is a cap_mim_m3_1 of 27.3 um by 27.3 um (1.5 pF at tt). The buffer is a vasgate_ota_n connected as a follower by the parent (FB tied to OUT), with its bias current on IB and the 2 pF pin load at OUT.

Charge injection is cancelled by dummies on the hold node, with source and drain shorted and gates driven in antiphase. The nfet dummy is half the width of the switch nfet (W 3 um, L 0.35 um). The pfet dummy is W 14.3 um (L 0.2 um) rather than half width, because the whole gate-to-well charge of the switch pfet reaches the hold node through its well. The width was set in simulation to null the pedestal at VCM, which is the 0 kPa level that sets the offset. The cancellation holds only if SAMPLE_N does not lead SAMPLE when the switch opens. In a separate run at tt with the first sizing (L 0.15 switches, 1 pF), a lead of 0.2 ns gave a pedestal of -4.4 mV, while lags of 0.05 ns to 0.4 ns gave 0.5 mV to 0.9 mV. This run was not repeated with the present sizing. SAMPLE_N is the inverse of the SAMPLE register in the sequencer, not a flip-flop of its own, so SAMPLE always leads. The channel bench prints the lag of the SAMPLE_N rise behind the SAMPLE fall at every opening of the switch (sample_skew_min_ns and sample_skew_max_ns). In `signoff sim` runs of the channel bench on commit c079f8e it was 63 ps to 80 ps at tt, 148 ps to 170 ps at ss_cold and 69 ps to 82 ps at ff_hot, inside the range of lags that gave a pedestal under 1 mV.

In sleep (EN low) the buffer is off and pulls OUT to VSS, and the switch is held open by the sequencer (SAMPLE low, SAMPLE_N high). The hold node then floats.

## 2 Pins

The pins of vasgate_sh are listed below in subcircuit order.

| Pin | Direction | Description |
|---|---|---|
| VDDA, VSS | supply | analog supply, ground |
| EN | input | buffer enable, high = on |
| IB | bias | bias current sunk from this pin by the bias block, 0.35 uA nominal |
| IN | analog | integrator output |
| SAMPLE, SAMPLE_N | input | switch gates, closed while SAMPLE is high |
| OUT | analog | buffer output, 2 pF load |
| FB | analog | buffer inverting input, tied to OUT by the parent |

## 3 Testbenches

Every testbench takes IB from the real vasgate_bias, except sh_switch, which sinks 0.35 uA from a current source.

| Testbench | Contents |
|---|---|
| sh_switch | switch gates on, buffer off, IN swept from 0.6 V to 1.4 V in 10 mV steps; the conductance is the inverse of the real part of the impedance seen from IN at 1 MHz |
| sh_hold | Chold charged to 1.4 V, switch opened at 10 us with 0.2 ns edges and SAMPLE_N 0.1 ns behind SAMPLE, IN falling to VCM (0.4 VDDA) 0.1 us later; a second copy holds VCM |
| sh_buffer | switch closed, follower error at 0.7 V and 1.3 V, loop gain broken between OUT and FB at both levels, settling of 0.6 V steps to 1 mV, and a sleeping copy |

The figures are defined as follows.

| Figure | Definition |
|---|---|
| sw_gmin_us | least switch conductance over 0.6 V to 1.4 V |
| droop_mv | OUT 1 us after opening less OUT 21 us after opening, full-scale copy |
| pedestal_mv | OUT 1 us after opening less OUT before opening, copy at VCM |
| pedestal_fs_mv | the same for the full-scale copy, including the feedthrough of the IN step |
| err_07_mv, err_13_mv | OUT less IN at DC |
| pm_deg | least phase margin of the two loop-gain runs |
| settle_rise_us, settle_fall_us | time from the IN step until OUT stays within 1 mV of its final value |
| idd_ua | VDDA current of vasgate_sh with the switch closed at 1.3 V |
| idd_sleep_na | VDDA current of the sleeping copy, mean from 50 us to 60 us |

## 4 Results

Each figure below was printed by `signoff sim signoff/vasgate.toml sh_switch sh_hold sh_buffer --corner CORNER` on the schematic, with the sizing of design failures note 12 and the vasgate_ota_n and vasgate_bias of the checkout.

| Figure | Value | Corner | Bench |
|---|---|---|---|
| sw_gmin_us | 1156 (at 1.04 V) | tt | sh_switch |
| sw_gmin_us | 74.1 (at 0.95 V) | ss_cold | sh_switch |
| sw_gmin_us | 2035 (at 0.76 V) | ff_hot | sh_switch |
| droop_mv | 0.061 | tt | sh_hold |
| droop_mv | 0.070 | ss_cold | sh_hold |
| droop_mv | 2.92 | ff_hot | sh_hold |
| pedestal_mv | 0.18 | tt | sh_hold |
| pedestal_mv | 0.65 | ss_cold | sh_hold |
| pedestal_mv | -0.95 | ff_hot | sh_hold |
| pedestal_fs_mv | -6.40 | tt | sh_hold |
| pedestal_fs_mv | -6.77 | ss_cold | sh_hold |
| pedestal_fs_mv | -6.42 | ff_hot | sh_hold |
| err_07_mv | -0.013 | tt | sh_buffer |
| err_07_mv | -0.009 | ss_cold | sh_buffer |
| err_07_mv | -0.017 | ff_hot | sh_buffer |
| err_13_mv | -0.073 | tt | sh_buffer |
| err_13_mv | -0.085 | ss_cold | sh_buffer |
| err_13_mv | -0.077 | ff_hot | sh_buffer |
| pm_deg | 77.5 | tt | sh_buffer |
| pm_deg | 77.5 | ss_cold | sh_buffer |
| pm_deg | 77.7 | ff_hot | sh_buffer |
| settle_rise_us | 1.36 | tt | sh_buffer |
| settle_rise_us | 2.08 | ss_cold | sh_buffer |
| settle_rise_us | 0.86 | ff_hot | sh_buffer |
| settle_fall_us | 1.21 | tt | sh_buffer |
| settle_fall_us | 1.81 | ss_cold | sh_buffer |
| settle_fall_us | 0.87 | ff_hot | sh_buffer |
| idd_ua | 3.57 | tt | sh_buffer |
| idd_ua | 2.28 | ss_cold | sh_buffer |
| idd_ua | 5.82 | ff_hot | sh_buffer |
| idd_sleep_na | 0.019 | tt | sh_buffer |
| idd_sleep_na | 0.014 | ss_cold | sh_buffer |
| idd_sleep_na | 1.49 | ff_hot | sh_buffer |

The same three benches were run at the ten range crossings of crossings/vasgate_crossings.toml (`signoff sim crossings/vasgate_crossings.toml sh_hold sh_switch sh_buffer --corner CROSSING`). The largest droop was 3.65 mV (ff_hot_px), the least conductance 73.7 uS (ss_cold_px) and the pedestal at VCM stayed within -1.08 mV to 0.93 mV.

The buffer bias current (ib_ua) was 0.354 uA at tt, 0.227 uA at ss_cold and 0.576 uA at ff_hot, with unity-gain frequencies of 1.4 MHz to 1.6 MHz, 1.1 MHz to 1.2 MHz and 1.9 MHz to 2.1 MHz.

The droop at ff_hot comes from junction leakage off the hold node. With the first sizing, a DC run of the hold-node devices alone, with the hold node at 1.39 V and IN at VCM, gave 68 pA in the switch nfet, 72 pA in the nfet dummy and 97 pA in the IN-side p+ of the switch pfet. That run was not repeated with the present sizing. Over the 1 us HOLD of continuous mode the droop is 0.15 mV. The full-scale pedestal is a gain error of about -0.95% of the 0.68 V step, not an offset, and it moves the span rather than the zero.
