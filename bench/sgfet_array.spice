* ------------------------------------------------------------------
* sgfet_array.spice  suspended-gate FET array, behavioural bench model
* ------------------------------------------------------------------
* A bench model, the same for the sensing and the reference array. It has
* no mismatch and no corners, and it does not follow temperature.

* device
.param sgfet_w      = 128u     $ sixteen cells of W 8 um in parallel
.param sgfet_l      = 0.35u
.param sgfet_tox    = 10n      $ oxide on the channel and under the membrane, so it counts twice
.param sgfet_eox    = 3.9      $ SiO2
.param sgfet_gap0   = 100n     $ air gap at 0 kPa, the sacrificial layer thickness
.param sgfet_vt     = 0.30     $ threshold, low enough that 0 V on G leaves about 1 nA
.param sgfet_n      = 1.5      $ slope factor of a thin, fully depleted channel
.param sgfet_mu     = 0.04     $ electron mobility, m2/Vs
.param sgfet_lambda = 0.2      $ channel-length modulation at L 0.35 um, 1/V
.param sgfet_ut     = 25.85m   $ kT/q at 300 K, held at every corner

* series capacitance per area at 0 kPa, F/m2
.param sgfet_c0 = {8.854e-12 / (2 * sgfet_tox / sgfet_eox + sgfet_gap0)}

* Gap closing per kPa. It is set so that the capacitance, and with it beta,
* rises by exactly 1.4 at 500 kPa. Threshold and slope factor keep their
* 0 kPa values, so the current ratio at equal VGS and VDS is exactly 1.4.
.param sgfet_close = {(2 * sgfet_tox / sgfet_eox + sgfet_gap0) * (1 - 1 / 1.4) / 500}

* gate bias for 3.00 uA at 0 kPa and VDS 0.25 V, from the sweep in sensor/sgfet_iv.sp
.param sgfet_vg = 0.35107

* V(PRESS) is the pressure in units of 100 kPa, so 5 V is 500 kPa
.subckt sgfet_array D G S PRESS

* gate, 16 cells of 8 um x 0.35 um at the 0 kPa capacitance
rgate G gate 10k
cgate gate S {16 * 8u * 0.35u * sgfet_c0}

* EKV drain current with beta following the series capacitance
* The gap is held at a tenth of its rest value above about 1500 kPa, so
* that a runaway PRESS node cannot divide by zero.
bdrain D S i = {sgfet_mu * sgfet_w / sgfet_l * 2 * sgfet_n * sgfet_ut * sgfet_ut}
+ * 8.854e-12 / (2 * {sgfet_tox} / {sgfet_eox} + max({sgfet_gap0} - {sgfet_close} * 100 * v(PRESS), 0.1 * {sgfet_gap0}))
+ * ( ln(1 + exp(((v(gate, S) - {sgfet_vt}) / {sgfet_n}) / (2 * {sgfet_ut}))) ** 2
+   - ln(1 + exp(((v(gate, S) - {sgfet_vt}) / {sgfet_n} - v(D, S)) / (2 * {sgfet_ut}))) ** 2 )
+ * (1 + {sgfet_lambda} * abs(v(D, S)))

cdrain D S 2p

.ends sgfet_array
