vasgate stop: REQ falls halfway through an integration at 500 kPa
* ------------------------------------------------------------------
* stop.sp  least node voltage after a stop in an integration
* ------------------------------------------------------------------

.include ../spice/vasgate_bias.spice
.include ../spice/vasgate_core.spice
.include ../spice/vasgate_integ.spice
.include ../spice/vasgate_sh.spice
.include sgfet_array.spice

* The switch controls come from bench sources through the kit buffers
* that drive them in the sequencer netlist, with the sequencer's phases:
* WAKE 7 us, SETTLE 3 us with the sample switch closed for its last
* 1.5 us, then INTEGRATE. Halfway through the integration EN falls, the
* sample switch opens and RESET stays low, as on the clock edge after
* REQ falls.

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* phase sources, 2 ns edges through 1 kOhm
.param te    = 1u
.param tint  = {te+10u}
.param tstop = {tint+2u}
vens   en_s   0 pwl(0 0 {te} 0 {te+2n} {vdd} {tstop} {vdd} {tstop+2n} 0)
vrsts  rst_s  0 pwl(0 0 {te} 0 {te+2n} {vdd} {tint} {vdd} {tint+2n} 0)
vsmps  smp_s  0 pwl(0 0 {tint-1.5u} 0 {tint-1.5u+2n} {vdd} {tstop} {vdd} {tstop+2n} 0)
ren   en_s  en_i  1k
rrst  rst_s rst_i 1k
rsmp  smp_s smp_i 1k
xben  en_i   vss0 vss0 vddd vddd en       sky130_fd_sc_hd__buf_2
xbrst rst_i  vss0 vss0 vddd vddd reset    sky130_fd_sc_hd__buf_2
xbsmp smp_i  vss0 vss0 vddd vddd sample   sky130_fd_sc_hd__buf_2
xinv  smp_i  vss0 vss0 vddd vddd smpn_i   sky130_fd_sc_hd__inv_1
xbsmn smpn_i vss0 vss0 vddd vddd sample_n sky130_fd_sc_hd__buf_2
vss0  vss0 0 0

* arrays at 500 kPa
vgate  gate  0 {sgfet_vg}
vpress press 0 5
vref   pref  0 0
xsense ds gate 0 press sgfet_array
xref   dr gate 0 pref  sgfet_array

* channel
xbias  vdda 0 en vd vcm ibs ibr ibi ibb ibf vasgate_bias
xcore  vdda 0 en vd ibs ibr ibf ds ds dr dr sum integ reset vasgate_core
xinteg vdda 0 en ibi vcm sum sum integ vasgate_integ
xsh    vdda 0 en ibb integ sample sample_n vout vout vasgate_sh
cload  vout 0 2p

* Start the divider at VSS, its level in sleep. A first Newton step can
* throw its top kilovolts out, where the res_xhigh_po model overflows.
.nodeset v(xbias.top)=0 v(vcm)=0 v(vd)=0

.tran 5n {tstop+8u}

.control
set num_threads=1
save v(sum) v(ds) v(dr) v(integ)
run

* least levels from the stop at 13 us to the end of the record
meas tran sum_least_v min v(sum) from=13u to=21u
meas tran ds_least_v  min v(ds)  from=13u to=21u
meas tran dr_least_v  min v(dr)  from=13u to=21u

* the integrator has ramped before the stop
meas tran ramp_v find v(integ) at=13u

let least_v = sum_least_v
if ds_least_v < least_v
  let least_v = ds_least_v
end
if dr_least_v < least_v
  let least_v = dr_least_v
end
echo "least_v = $&least_v"
.endc
.end
