# vasgate real-number model

## 1 Design

model/vasgate.sv is a real-number SystemVerilog model of the whole channel for chip simulation in Icarus Verilog (`iverilog -g2012`). It instantiates the sequencer rtl/vasgate_seq.sv unchanged as `seq`, so EN, RESET, SAMPLE, SAMPLE_N and VALID follow the real logic cycle for cycle. The analog path is a set of equations whose terms come from block runs of the transistor netlists at the corner being modelled. The command bench bench/model/model.tcl makes those runs, fits the terms, writes the parameter file and compares the model with a transistor run of the channel.

The model's ports are listed in the following table.

| Port | Direction | Type | Description |
|---|---|---|---|
| vdda | input | real, V | analog supply |
| clk | input | logic | system clock, 2 MHz |
| rst_n | input | logic | asynchronous sequencer reset, active low |
| req | input | logic | conversion request |
| cont | input | logic | continuous mode |
| ids | input | real, A | current drawn by the sensing array |
| idr | input | real, A | current drawn by the reference array |
| vout | output | real, V | held output |
| valid | output | logic | VALID from the sequencer |

Icarus Verilog 13 takes the real ports exactly in this form.

## 2 Equations

The difference current that reaches Cint is the sensing current less the mirror copy of the reference current. VCM is a linear function of VDDA while EN is high.

    dI    = Ids - Idr (1 + mirror_error)
    VCM   = vcm_ratio VDDA + vcm_offset

While RESET is closed the integrator output sits at VCM less the drop that the integrator amplifier needs to deliver dI. When the reset opens at t0, Cint starts from the level that the opening leaves on it, and SUM moves below VCM by about dI / gm (the gain loss of about 4% at tt in finding L6 of the vasgate design review, section 2).

    reset:      Vint = VCM + reset + reset_r dI
    integrate:  Vsum = VCM + sum_shift + sum_r dc + sum_cubic dc^3 + sum_over_r (dI - dc)
                dc   = the lesser of dI and sum_range
                Vint = Vsum + open + open_r dI(t0) + (1 / Cint) integral from t0 of (taken(dI) + leak + Iwake) dt
                Iwake = (wake_zero + wake_gain dI) exp(-(t - tEN - wake_reference) / wake_tau)

The current that Cint takes is the difference current up to cint_limit less cint_knee. Past the range the integrator amplifier and its catcher run out of output current, SUM is dragged down and the sensing cascode leaves saturation, so Cint takes less, and the current bends towards cint_limit:

    taken(dI) = dI                                                             up to cint_limit - cint_knee
              = cint_limit - cint_knee exp(-(dI - cint_limit + cint_knee) / cint_knee)   above

The fit keeps cint_limit - cint_knee at or above the full-scale current, so the range is left as the integrator run gave it.

Up to sum_range, the largest current of the integrator run, the SUM shift is the fitted cubic. Beyond it, past the top of the pressure range, the integrator amplifier's folded cascode runs out of output current and its over-range catcher takes over (design failures, note 13), and SUM falls along a line of its own slope, sum_over_r, from the end of the cubic. Below the range the cubic holds.

Vint is limited to the integrator window, from integ_floor up to the ceiling VDDA less integ_headroom. The output stage loses gain as it nears its ceiling, so the ceiling is soft: Vint is the smooth minimum of the unlimited value and the ceiling, with a width integ_knee,

    limit(v) = high - knee ln(1 + exp((high - v) / knee)),   high the ceiling

which stays within knee exp(-(high - v) / knee) of v well below the ceiling, is knee ln 2 under it where v reaches it, and tends to it well above. A width of 0 gives the hard clip. The hold node follows Vint while SAMPLE is high. When the sample switch opens, the pedestal and the gain of the sample-and-hold are applied once, with x = Vint - VCM at that instant.

    Vhold = VCM + sh_pedestal + sh_gain x + sh_curvature x^2
    VOUT  = Vhold, limited from vout_floor up to VDDA less vout_headroom, with the soft ceiling of width vout_knee

For constant currents and a settled wake the held output is therefore

    VOUT = VCM + sh_pedestal + sh_gain x + sh_curvature x^2
    x    = sum_shift + open + (sum_r + open_r) dI + sum_cubic dI^3 + (dI + leak) Tint / Cint

where Tint is the time from the reset opening to the sample switch opening, 8 clock cycles. The wake current describes an integration that starts before the drain loops, the mirror and the bias have settled. Its error decays with the time since EN rose.

In sleep (EN low) the buffer is off and its output clamp pulls VOUT to VSS, so the model gives 0 V. VCM and the integrator output are 0 V as well, and Cint is discharged. The hold node floats and keeps its value, so after a wake VOUT shows the old held value, limited by the buffer window, until the sample switch closes again.

The charge on Cint is integrated exactly between events, with the current of the previous event. An event is any change of ids, idr, vdda or a sequencer output, and VOUT follows the ramp in steps of 10 ns.

## 3 Parameters

The parameter file holds one `name = number` line for each of the 29 names below. Blank lines and lines that start with # are skipped. A missing file, a missing or repeated name, an unknown name, a line that is not `name = number`, a sum_range_ua that is not positive, a negative knee width or a cint_knee_ua above cint_limit_ua stops the simulation with $fatal.

The parameters, their block runs and the values fitted at the three sign-off corners are given in the following table. They are those of the sign-off run of commit 7ed7e02 (`.ci/run` in a fresh clone, the files spec/model/CORNER/vasgate.params under build/signoff/vasgate); the run of commit 991cee4 before it gave the same values to the digits shown. The core is the extracted layout and the other blocks are the schematic.

| Name | Meaning | Run | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vcm_ratio | VCM against VDDA, V/V | dc | 0.40197 | 0.40365 | 0.40121 |
| vcm_offset_mv | VCM at VDDA = 0 | dc | -4.072 | -6.646 | -3.121 |
| mirror_error_pct | mirror output against Ir, at 3 uA | dc | 0.0080 | 0.0056 | 0.0085 |
| cint_pf | effective Cint, from the ramp | integ | 9.064 | 8.023 | 10.165 |
| leak_na | current into Cint at zero dI | integ | -0.0045 | 0.0170 | -0.9425 |
| cint_limit_ua | limit of the current that Cint takes past the range | overrange | 3.23 | 2.64 | 6.07 |
| cint_knee_ua | width of the bend towards that limit | overrange | 1.13 | 1.44 | 2.61 |
| sum_shift_mv | SUM less VCM in integration, zero dI | integ | -0.007 | -0.021 | 0.005 |
| sum_kohm | slope of the same against dI | integ | -23.553 | -32.551 | -17.773 |
| sum_cubic_mv_per_ua3 | cubic term of the same | integ | -0.539 | -2.453 | -0.135 |
| sum_range_ua | largest dI of the cubic fit | integ | 1.1998 | 1.1998 | 1.1997 |
| sum_over_kohm | slope of the SUM shift beyond it | overrange | -24.673 | -32.251 | -20.738 |
| open_mv | Cint voltage at the reset opening, zero dI | integ | 0.127 | 0.007 | 0.138 |
| open_kohm | slope of the same against dI | integ | 0.809 | 1.332 | 0.752 |
| reset_mv | integrator output less VCM in reset, zero dI | integ | 0.095 | 0.442 | 0.030 |
| reset_kohm | slope of the same against dI | integ | -19.160 | -27.723 | -14.122 |
| integ_headroom_mv | integrator ceiling below VDDA | integ | 4.4 | 0.5 | 11.1 |
| integ_floor_mv | integrator floor | integ | 52.2 | 1.7 | 53.0 |
| integ_knee_mv | width of the integrator's soft ceiling | overrange | 60.0 | 62.0 | 68.0 |
| sh_pedestal_mv | held output less VCM, sample at VCM | sh | 0.099 | 0.789 | -1.386 |
| sh_gain | held output against sample, V/V | sh | 0.99133 | 0.98908 | 0.99012 |
| sh_curvature_per_v | second-order term of the same | sh | -0.0016 | 0.0034 | 0.0007 |
| vout_headroom_mv | buffer ceiling below VDDA | sh | 33.6 | 27.3 | 42.5 |
| vout_floor_mv | buffer floor | sh | 265.9 | 348.3 | 498.4 |
| vout_knee_mv | width of the buffer's soft ceiling | overrange | 18.5 | 21.5 | 24.0 |
| wake_reference_us | time after EN at which the wake current is given | (set) | 10 | 10 | 10 |
| wake_zero_pa | wake error current then, zero dI | wake | -24.1 | 5116.1 | -15.5 |
| wake_gain_ppm | wake error current then, per unit of dI | wake | -13.3 | -331.2 | -3.9 |
| wake_tau_us | time constant of the wake error | wake | 1.061 | 0.375 | 1.020 |

At tt the linear SUM shift (sum_kohm) takes 28.2 mV, or 5.7% of the span, off the full-scale output, which is more than the 4% of the design review because the integrator amplifier also charges Chold through the sample switch. The figure follows from the fitted values and was not run as a separate model.

## 4 Testbenches

Every run is an ngspice deck in this folder. model.tcl writes each into the run folder behind the corner's header, the netlist of the listed cells (bias, core, integrator, sample-and-hold and sequencer) and the array model bench/sgfet_array.spice. In the block runs the switch controls come from bench sources through sky130_fd_sc_hd buffers with 1 kOhm and 2 ns edges, in the sequencer's phases. The reference run is the top level itself, copied into the deck without its .include lines, so that its wiring, its wire loads and its sequencer are those of the product. Its flip-flops need a tighter tolerance (reltol 3e-5), which makes it the longest run of the bench. A run of the top level on to 1000 kPa and back took 26 min at tt in one run and did not finish within the bench time-out of 30 min in another, on a loaded machine, against 2 min for the rest of the bench, so the reference beyond the range is the analog blocks with both arrays at the default tolerance (beyond.sp), whose switch controls come from bench sources in the sequencer's phases. The runs are described in the following table.

| Deck | Circuit | Result |
|---|---|---|
| dc.sp | bias and core, both arrays at 0 kPa, SUM held at VCM; VDDA swept over 0.9 to 1.1 of the corner supply; a third array swept from 0 to 500 kPa in 21 steps at the VD of the operating point | VCM against VDDA, mirror error, array currents |
| integ.sp | bias, core, integrator and sample-and-hold, arrays replaced by 3 uA current sinks with 2 pF; five conversions at dI of 0 to 1.2 uA, then 8 us integrations at +1.8 uA and -1.8 uA | Cint from the ramp of V(OUT) - V(SUM), SUM shift, reset and opening levels, integrator window |
| overrange.sp | the block of integ.sp; six conversions at dI of 1.6, 2.0, 2.4, 2.8, 3.2 and 4.0 uA, past full scale | current that Cint takes and SUM shift beyond the range; soft ceilings of the integrator and the buffer |
| sh.sp | bias and sample-and-hold, IN ramped through 1 kOhm as the integrator ramps, to 0 to 0.6 V above 0.4 VDDA, then to 0.1 V and to VDDA | held output 2 us after the switch opens, against IN at the opening; buffer window |
| wake.sp | two channels in reset with the sample switch closed, sensing arrays at 500 kPa and at 0 kPa, EN rising at 1 us, Gear integration | net current that the core draws from SUM |
| channel.sp | the analog channel (spice/vasgate_channel.spice) as built, with the sequencer's RTL co-simulated in Icarus behind its kit-cell drivers (bench/cosim), in continuous mode from a cold start, a conversion at 0 kPa, then one at 500 kPa | transistor span, read 0.5 us after each rise of VALID |
| beyond.sp | bias, core, integrator and sample-and-hold with both array models, wired as in the top level, switch controls as in integ.sp; conversions at 500, 600, 700, 800 and 1000 kPa and back at 500 kPa from one wake | transistor readings beyond the range, 2 us after each opening of the sample switch, and the array currents of each integration |

The co-simulated reference and the same deck with the sequencer in kit cells at reltol 3e-5 gave spans of 496.741 and 496.746 mV at tt (`make cosim-compare CORNER=tt` on commit 8f28a0c, run folder build/compare/run; the notes of the co-simulated sequencer in bench/cosim hold the whole comparison), 0.034% of the model_span limit apart, and the co-simulated deck took 19 s where the kit-cell one took 280 s.

The integrator window is the greatest and least output of the two 8 us integrations of integ.sp. Each must have flattened: the output 0.5 us before the end of its integration must lie within 10 mV of the extreme, or the fit fails. With the over-range catcher the output creeps up to its ceiling; at ff_hot it still rose by 38 mV over the last 1 us of the ramp and by 4 mV over the last 0.5 us.

The wake error of an integration that starts t after EN is taken as the mean net current over the following 4 us, less its settled value. Its decaying tail, from the last sign change to the point where it falls under 2 ppm of full scale, is fitted with an exponential, and the error current is given at 10 us after EN, where the sequencer starts the first integration.

Beyond the range, the SUM shift of each over-range conversion is the mean of V(SUM) - V(VCM) from 1 us after the reset opens to the end of the integration, or to the point where the output comes within 0.15 V of the integrator ceiling; a conversion with less than 0.5 us of that is left out, and two or more must be left. The slope sum_over_kohm is fitted through the end of the cubic with least squares. The current that Cint takes in each over-range conversion is the slope of V(OUT) - V(SUM) from 1 to 2 us after the reset opens, times the fitted Cint, and cint_limit_ua and cint_knee_ua are fitted to it with least squares on a grid of 0.01 uA. The widths of the soft ceilings are fitted from the same run with least squares, in steps of 0.5 mV from 0 to 0.4 V: for the integrator, against the output at the sample switch's opening, with the ramp of 1 to 2 us into the integration carried on to that instant as the unlimited value; for the buffer, against VOUT 2 us after the opening, with the fitted sample-and-hold of the output at the opening as the unlimited value.

The model is then run by bench/model/model_tb.sv in Icarus with the fitted file, the corner's VDDA, a 2 MHz clock and REQ with CONT high. It converts the transistor pair (0 kPa, then 500 kPa, from a cold start), then the array currents that beyond.sp measured at 600, 700, 800 and 1000 kPa and back at 500 kPa, and then each of the 21 array currents of the sweep, with the reference at its 0 kPa current. Each pair of currents is applied 1.2 us after the sample switch of the conversion before opens, and each output is read 2 us after its own opening, while VALID is high.

## 5 Results

The figures of the bench are defined in the following table.

| Figure | Definition |
|---|---|
| span_error_pct | abs(span_model - span_transistor) / span_transistor x 100, both at 0 and 500 kPa with the same array currents |
| span_error_signed_pct | the same with its sign |
| inl_pct | worst distance of the model's VOUT from the line through its 0 and 500 kPa outputs, over the 21 sweep points, against Ids - Idr, as a percentage of that span (endpoint line) |
| span_model_mv, span_transistor_mv | the two spans |
| zero_error_mv | model VOUT less transistor VOUT at 0 kPa |
| full_scale_na | Ids - Idr at 500 kPa |
| overrange_error_pct, overrange_error_mv | worst of model VOUT less transistor VOUT (beyond.sp) at 600, 700, 800 and 1000 kPa and back at 500 kPa, as a share of span_transistor and in mV; row model_overrange, at most 3% at tt |
| overrange_least_step_model_mv, overrange_least_step_transistor_mv | least step between the readings at 500, 600, 700, 800 and 1000 kPa, model and transistors |
| overrange_recovery_transistor_pct | transistor reading (beyond.sp) back at 500 kPa after 1000 kPa less the one at 500 kPa before, share of span |

The results at the three corners are given in the following table, from the sign-off run of commit 7ed7e02, the same run as the parameters (the core extracted, the other blocks schematic). The run time is the wall time of each corner's run of the bench in that sign-off run, on 8 cores loaded with the other benches; the co-simulated top-level reference took 19 s at tt in the comparison of bench/cosim.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| span_error_pct | 0.0067 | 0.0885 | 0.0414 |
| span_error_signed_pct | 0.0067 | -0.0885 | -0.0414 |
| inl_pct | 0.0921 | 0.2507 | 0.0144 |
| span_model_mv | 496.774 | 548.708 | 449.594 |
| span_transistor_mv | 496.741 | 549.194 | 449.780 |
| zero_error_mv | 0.248 | 0.870 | 0.114 |
| full_scale_na | 1200.47 | 1194.33 | 1206.35 |
| overrange_error_pct | 2.5269 | 3.4196 | 0.9614 |
| overrange_least_step_model_mv | 48.201 | 30.567 | 135.871 |
| overrange_least_step_transistor_mv | 38.850 | 39.880 | 136.620 |
| overrange_recovery_transistor_pct | 0.0060 | 0.0346 | 0.0067 |
| run time, min | 2.1 | 2.0 | 1.9 |

The row model_overrange (at most 3%, at tt) judges overrange_error_pct. At ss_cold the model reads 18.8 mV high at 800 kPa, 3.4% of span, which no row judges; the bend of the current into Cint and the soft ceiling are fitted apart (design failures, note 14). Beyond the range the model's readings rise at every step at all three corners, as the transistors' do.

The model_span row (at most 3%, at tt) and the stretch row linearity (at most 1%) judge span_error_pct and inl_pct. Most of the nonlinearity is the cubic term of the SUM shift, which grows at ss_cold because the integrator amplifier's tail current falls there.

The fitting code is tested by `tclsh tests/model.test`, with known-answer records of every block, worst-of checks in both orders, and missing or garbled inputs. The same file runs the model in Icarus against known answers and checks that it stops on a missing, incomplete or garbled parameter file.

## 6 Use in a chip simulation

A chip simulation compiles the model with the sequencer and passes a parameter file for its corner.

    iverilog -g2012 -o chip.vvp chip_tb.sv model/vasgate.sv rtl/vasgate_seq.sv
    make model CORNER=tt
    vvp -n chip.vvp +vasgate_params=build/signoff/vasgate.sim.model/spec/model/tt/vasgate.params

The parameter file is made by the model bench at the corner wanted (`make model` leaves it under build/signoff/vasgate.sim.model) and is not committed. The testbench drives vdda and the two array currents as reals, in volts and amperes, and clk, rst_n, req and cont as logic. The array currents are those drawn at VD (0.14 VDDA), and bench/sgfet_array.spice gives them against pressure. The model uses timeunit 1 ns.

## 7 Limitations

- At ss_cold the drain loops still ring 6 us to 11 us after EN, and the windowed wake error changes sign several times there. With the over-range catcher its last decaying tail holds only two points of the 0.5 us grid (30.9 and 8.2 pA at 11 and 11.5 us after EN), so the exponential is fitted through those two (tau 0.375 us). An integration that starts earlier than the sequencer allows is modelled by that tail alone, and the model's first-conversion error at ss_cold was not compared with the transistors' in this run.
- The droop of the hold node (0.061 mV at tt and 2.92 mV at ff_hot over 20 us, from the sh_hold bench) is not modelled.
- The feedthrough of the integrator's reset step into the hold node is folded into the gain and pedestal at the opening.
- VOUT falls to 0 V at once when EN falls, where the transistors discharge the 2 pF load through the buffer's output clamp in about a microsecond.
- VCM follows VDDA at once, where the divider's decoupling gives it a pole near 0.2 MHz.
- The arrays enter as currents, so their drain-voltage dependence and the drain loops' offsets are not modelled. The model holds no noise and no mismatch.
