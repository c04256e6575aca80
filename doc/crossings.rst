.. ------------------------------------------------------------------
.. crossings.rst  vasgate at the crossings of its ranges
.. ------------------------------------------------------------------

=======================
vasgate range crossings
=======================

1 Design
========

The sign-off corners of vasgate pair the slow process with -40 C and 1.62 V
and the fast process with 125 C and 1.98 V, each with its own passive
corner. The specification's ranges (1.62 to 1.98 V, -40 to 125 C) allow
other pairings. Each of them is run here once, outside CI: every block
bench, the whole-channel benches (channel, first_cold and first_sleep), the
loop and noise benches, the over-range bench, and the benches of the repairs
after the first channel review (stop and supply_step). The core is simulated
from its extracted layout wherever a bench contains it, and the other blocks
from the schematic, with junction areas and estimated wire loads between
blocks.

ngspice drops the temperature coefficient of res_xhigh_po, so the bias
current moves only with the transistors. At the rtc crossings the body of
the bias resistor (xrdeg in vasgate_bias) is moved to the corner's
temperature instead, in a copy of the netlist. Every other crossing runs the
netlist unchanged.

2 Run
=====

The run is identified in the following table. The commit and its changes
were recorded as the run started, and the times are those of the signoff
folders.

=============================  ====================================
Item                           Value
=============================  ====================================
Command                        ``make crossings``
Configuration                  crossings/vasgate_crossings.toml
Commit                         8f28a0c
Uncommitted changes            none in the files that the run reads
Commits since the start        none
Started                        2026-12-25 20:25 UTC
Wall time                      49 min
Files changed since the start  bench/cosim/README.md
=============================  ====================================

3 Crossings
===========

The crossings are listed in the following table, with the length of xrdeg
that each ran and the wall time of its own run.

====================  =======  ======  =======  =========  ==========  ===========  ========
Crossing              Process  VDD, V  Temp, C  Resistors  Capacitors  xrdeg l, um  Run, min
====================  =======  ======  =======  =========  ==========  ===========  ========
ss_cold_hv            ss       1.98    -40      high       low         13           21.7
ss_hot_lv             ss       1.62    125      typical    typical     13           18.2
ff_hot_lv             ff       1.62    125      low        high        13           17.4
tt_cold_lv            tt       1.62    -40      typical    typical     13           22.5
ss_cold_px            ss       1.62    -40      low        high        13           23.0
ff_hot_px             ff       1.98    125      high       low         13           20.8
ss_cold_rtc           ss       1.62    -40      high       low         14.3841      24.9
ff_hot_rtc            ff       1.98    125      low        high        11.4471      21.8
ss_cold_rtc_combined  ss       1.62    -40      high       low         15.3514      26.1
ff_hot_rtc_combined   ff       1.98    125      low        high        10.3471      22.0
====================  =======  ======  =======  =========  ==========  ===========  ========

At the rtc crossings the body of xrdeg (l less 0.0592 um) is scaled by 1 +
tc1 (T - tnom) + tc2 (T - tnom)^2. The trim and tnom (25 C) are those of the
res_xhigh_po model that signoff simulates, in
$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice. The
coefficients are given in the following table.

====================  ========  ========  =========  ===========
Crossing              Source    tc1, 1/K  tc2, 1/K2  Body factor
====================  ========  ========  =========  ===========
ss_cold_rtc           ngspice   -0.00147  2.7e-6     1.10696
ff_hot_rtc            ngspice   -0.00147  2.7e-6     0.88000
ss_cold_rtc_combined  combined  -0.00262  2.7e-6     1.18171
ff_hot_rtc_combined   combined  -0.00232  2.7e-6     0.79500
====================  ========  ========  =========  ===========

The coefficients were read from the kit's files listed below.

- ngspice:
  $PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po__base.model.spice
  line 51 (.subckt sky130_fd_pr__res_xhigh_po__base, card rbody), included
  by
  $PDK_ROOT/sky130A/libs.tech/ngspice/sky130_fd_pr__model__linear.model.spice
  line 36

- combined:
  $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
  line 195 (.model resbody, tc1 =
  -1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs at a sheet resistance of
  1700.0 Ohm)

4 Rows
======

Every row of the configuration is given below at each crossing, with its
worst judged figure. MISS marks a judged figure outside its limit or one
that signoff did not measure (none). A figure in parentheses is recorded
where its row is not stated, "not run" marks a bench left out (section 6),
and a stretch row is printed but gates nothing.

4.1 Supply and temperature crossings
------------------------------------

The figures at these crossings are given in the following table.

======================  ==========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  =============
Row                     Limit                       Unit        ss_cold_hv  ss_hot_lv   ff_hot_lv   tt_cold_lv  ss_cold_px  ff_hot_px   Worst       Verdict
======================  ==========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  =============
span                    at least 400                mV          558.66      496.34      444.27      488.35      437.31      567.24      437.31      met
span_unclipped          at most 3                   %           0.046462    0.054877    0.043307    0.018972    0.053011    0.056436    0.056436    met
function_tt             at most 2                   %           (0.5304)    (0.077526)  (0.03234)   (0.51722)   (0.46436)   (0.049067)  ..          not judged
function_corners        at most 2                   %           0.5304      0.077526    0.03234     0.51722     0.46436     0.049067    0.5304      met
wake                    at most 20                  us          16.402      16.402      16.402      16.402      16.402      16.402      16.402      met
offset                  at least -40, at most 40    kPa         not run     not run     not run     not run     not run     not run     ..          not judged
pm_drain                at least 55                 deg         62.84       63.874      64.589      64.632      66.031      61.827      61.827      met
pm_integrator           at least 55                 deg         67.482      73.902      75.14       71.548      74.174      70.298      67.482      met
pm_buffer               at least 55                 deg         78.62       79.082      78.853      79.118      79.266      78.577      78.577      met
startup                 at most 5                   us          2.4061      2.1574      1.8525      2.3644      2.1082      2.1809      2.4061      met
idd_active              at most 35                  uA          not run     not run     not run     not run     not run     not run     ..          not judged
idd_sleep               at most 1                   uA          not run     not run     not run     not run     not run     not run     ..          not judged
model_span              at most 3                   %           not run     not run     not run     not run     not run     not run     ..          not judged
seq_bench               at most 0                   failures    not run     not run     not run     not run     not run     not run     ..          not judged
seq_reset               at most 0                   outputs     not run     not run     not run     not run     not run     not run     ..          not judged
seq_violations          at most 0                   violations  not run     not run     not run     not run     not run     not run     ..          not judged
seq_setup               at least 0                  ns          not run     not run     not run     not run     not run     not run     ..          not judged
seq_hold                at least 0                  ns          not run     not run     not run     not run     not run     not run     ..          not judged
noise                   at most 1                   kPa         (0.21364)   (0.30169)   (0.3117)    (0.21958)   (0.22369)   (0.29044)   0.3117      met (stretch)
linearity               at most 1                   %           not run     not run     not run     not run     not run     not run     ..          stretch
mirror_error            at least -0.2, at most 0.2  %           0.016514    0.0040202   0.0030934   0.0055926   0.0062421   0.007679    0.016514    met
mirror_follower         at least 55                 deg         66.389      68.513      67.096      67.163      70.656      62.5        62.5        met
sample_switch           at least 50                 uS          1107.9      853.82      1205.8      137.36      73.738      1892.6      73.738      met
hold_droop              at most 5                   mV          0.067       3.257       2.954       0.062       0.055       3.651       3.651       met
first_conversion        at most 1                   %           0.011579    0.071764    0.069817    0.0011778   0.0053182   0.069037    0.071764    met
first_conversion_sleep  at most 1                   %           0.0094258   0.01468     0.013535    0.012498    0.012749    0.018452    0.018452    met
first_conversion_fast   at most 1                   %           not run     not run     not run     not run     not run     not run     ..          not judged
valid_settled           at most 0.2                 %           0.0060155   0.046771    0.044617    0.0057811   0.0039151   0.045205    0.046771    met
valid_settled_first     at most 0.2                 %           0.0073196   0.10545     0.10339     0.0068281   0.0090363   0.10304     0.10545     met
valid_settled_sleep     at most 0.2                 %           0.0074513   0.046758    0.044609    0.0069564   0.0091217   0.045181    0.046758    met
overrange_monotonic     at least 0                  mV          76.19       11.553      53.129      64.39       62.859      25.724      11.553      met
overrange_recovery      at most 1                   %           0.085465    0.070731    0.055014    0.090985    0.07185     0.061996    0.090985    met
model_overrange         at most 3                   %           not run     not run     not run     not run     not run     not run     ..          not judged
stop_in_integration     at least -0.1               V           -0.0028044  -0.001173   -0.0012505  -0.0033586  -0.0033235  -0.0011739  -0.0033586  met
supply_step             at least -1, at most 1      mV          -0.8275     -0.901      -0.79       -0.9415     -0.9395     -0.7005     -0.9415     met
======================  ==========================  ==========  ==========  ==========  ==========  ==========  ==========  ==========  ==========  =============

4.2 Bias resistor moved with temperature
----------------------------------------

The figures at these crossings are given in the following table.

======================  ==========================  ==========  ===========  ==========  ====================  ===================  ==========  =============
Row                     Limit                       Unit        ss_cold_rtc  ff_hot_rtc  ss_cold_rtc_combined  ff_hot_rtc_combined  Worst       Verdict
======================  ==========================  ==========  ===========  ==========  ====================  ===================  ==========  =============
span                    at least 400                mV          543.14       451.95      538.87                453.56               451.95      met
span_unclipped          at most 3                   %           0.091082     0.035179    0.092724              0.03277              0.092724    met
function_tt             at most 2                   %           (0.97043)    (0.051406)  (1.2434)              (0.062291)           ..          not judged
function_corners        at most 2                   %           0.97043      0.051406    1.2434                0.062291             1.2434      met
wake                    at most 20                  us          16.402       16.402      16.402                16.402               16.402      met
offset                  at least -40, at most 40    kPa         not run      not run     not run               not run              ..          not judged
pm_drain                at least 55                 deg         63.926       63.166      64.205                62.355               62.355      met
pm_integrator           at least 55                 deg         68.103       74.037      67.154                74.155               67.154      met
pm_buffer               at least 55                 deg         79.329       78.295      79.358                78.211               78.211      met
startup                 at most 5                   us          2.8986       1.5647      3.0554                1.4487               3.0554      met
idd_active              at most 35                  uA          not run      not run     not run               not run              ..          not judged
idd_sleep               at most 1                   uA          not run      not run     not run               not run              ..          not judged
model_span              at most 3                   %           not run      not run     not run               not run              ..          not judged
seq_bench               at most 0                   failures    not run      not run     not run               not run              ..          not judged
seq_reset               at most 0                   outputs     not run      not run     not run               not run              ..          not judged
seq_violations          at most 0                   violations  not run      not run     not run               not run              ..          not judged
seq_setup               at least 0                  ns          not run      not run     not run               not run              ..          not judged
seq_hold                at least 0                  ns          not run      not run     not run               not run              ..          not judged
noise                   at most 1                   kPa         (0.21671)    (0.31206)   (0.21729)             (0.31581)            0.31581     met (stretch)
linearity               at most 1                   %           not run      not run     not run               not run              ..          stretch
mirror_error            at least -0.2, at most 0.2  %           0.0062421    0.007679    0.0062421             0.007679             0.007679    met
mirror_follower         at least 55                 deg         66.341       67.186      66.341                67.186               66.341      met
sample_switch           at least 50                 uS          74.075       2034.5      74.075                2034.5               74.075      met
hold_droop              at most 5                   mV          0.072        2.917       0.074                 2.918                2.918       met
first_conversion        at most 1                   %           0.17072      0.068238    0.56658               0.067456             0.56658     met
first_conversion_sleep  at most 1                   %           0.13022      0.02145     0.4506                0.026867             0.4506      met
first_conversion_fast   at most 1                   %           not run      not run     not run               not run              ..          not judged
valid_settled           at most 0.2                 %           0.020423     0.043489    0.025303              0.043286             0.043489    met
valid_settled_first     at most 0.2                 %           0.021162     0.1013      0.026015              0.10089              0.1013      met
valid_settled_sleep     at most 0.2                 %           0.020425     0.043473    0.025305              0.043269             0.043473    met
overrange_monotonic     at least 0                  mV          64.043       137.35      59.845                137.88               59.845      met
overrange_recovery      at most 1                   %           0.31929      0.046945    0.37185               0.043523             0.37185     met
model_overrange         at most 3                   %           not run      not run     not run               not run              ..          not judged
stop_in_integration     at least -0.1               V           -0.0032109   -0.0012561  -0.0031992            -0.0012544           -0.0032109  met
supply_step             at least -1, at most 1      mV          -0.909       -0.701      -0.8815               -0.7055              -0.909      met
======================  ==========================  ==========  ===========  ==========  ====================  ===================  ==========  =============

5 Misses
========

No judged figure missed its limit.

6 Benches left out
==================

The following benches were not run at the crossings, for the reasons given.

- first_fast: the clock 10% fast is run at the three sign-off corners only,
  each run takes about 10 minutes, and the crossings are kept near an hour.

- model: the model row compares the model with the transistors at tt alone.

- offset: the offset row is judged as 3 sigma of 30 mismatch samples at the
  typical corner, so a crossing would need 30 runs of its own and would
  judge no stated row.

- sensor: the array model holds no kit device and follows neither process
  nor temperature, so it prints the same at every corner.

- seqbench: logic simulation, which no analog corner bears on.

- seqflow: the stock flow times its own slow and fast corners.

- supply: idd_active is stated at 1.8 V, 27 C and tt, and idd_sleep at the
  fast corner and 125 C, which ff_hot already holds at the high supply, and
  each run takes about 4 minutes.

7 Other printed figures
=======================

Every other figure that the benches printed is given below, as signoff
printed it in each run's summary. A bench that failed at a crossing is
marked failed, and its fault is listed after the tables.

7.1 Supply and temperature crossings
------------------------------------

The figures at these crossings are given in the following table.

===========  ========================  ======================  ======================  ======================  ======================  ======================  ======================
Bench        Figure                    ss_cold_hv              ss_hot_lv               ff_hot_lv               tt_cold_lv              ss_cold_px              ff_hot_px
===========  ========================  ======================  ======================  ======================  ======================  ======================  ======================
channel      sample_skew_min_ns        0.064686                0.074218                0.075344                0.13415                 0.16746                 0.059376
channel      sample_skew_max_ns        0.10036                 0.12565                 0.1167                  0.1639                  0.19351                 0.09829
channel      wake_settle_pct           0.0057716               0.0083038               0.0040096               0.0066523               0.011177                0.0035093
channel      wake_conversion           1                       1                       1                       1                       1                       1
loop         sense_ugf_khz             431.17                  502.04                  541.64                  414.34                  443.63                  521.96
loop         sense_pm_deg              63.131                  64.109                  64.778                  64.882                  66.244                  62.128
loop         reference_ugf_khz         431.43                  501.21                  540.6                   414.09                  443.24                  521.26
loop         reference_pm_deg          62.84                   63.874                  64.589                  64.632                  66.031                  61.827
loop         sense_full_ugf_khz        431.43                  503.47                  543.47                  414.54                  443.92                  523.54
loop         sense_full_pm_deg         63.978                  65.609                  66.402                  65.706                  67.133                  63.675
loop         reset_ugf_khz             3259.2                  3787.7                  4214.7                  3095.5                  3237.7                  4082.7
loop         reset_pm_deg              73.81                   76.336                  77.106                  76.034                  77.358                  73.728
loop         integrate_ugf_khz         3178.7                  3720.2                  4140.4                  3026.7                  3178                    3988.8
loop         integrate_pm_deg          74.379                  77.12                   77.727                  76.618                  78.011                  74.372
loop         reset_full_ugf_khz        2679.1                  3544.7                  4033.9                  2629.2                  2859.6                  3800.8
loop         reset_full_pm_deg         67.482                  73.902                  75.14                   71.548                  74.174                  70.298
loop         integrate_full_ugf_khz    2619.2                  3518.2                  3989.4                  2592.9                  2841.4                  3734.6
loop         integrate_full_pm_deg     68.285                  73.932                  75.243                  72.902                  76.169                  70.645
loop         buffer_ugf_khz            1198.3                  1467.5                  1777.7                  1222.5                  1395                    1449.3
loop         buffer_pm_deg             78.62                   79.082                  78.853                  79.118                  79.266                  78.577
startup      ibs_ua                    0.17498                 0.32508                 0.3903                  0.18753                 0.21879                 0.30315
startup      ibr_ua                    0.17498                 0.32508                 0.3903                  0.18753                 0.21879                 0.30315
startup      ibi_ua                    0.69632                 1.2943                  1.554                   0.7459                  0.87025                 1.2073
startup      ibb_ua                    0.24799                 0.45931                 0.54783                 0.26459                 0.31008                 0.42546
startup      ibf_ua                    0.17546                 0.32606                 0.39145                 0.18809                 0.21944                 0.30399
startup      en_start_us               2.4061                  2.1574                  1.8525                  2.3644                  2.1082                  2.1809
startup      ramp_start_us             1.9375                  1.4175                  1.2275                  2.0125                  1.8075                  1.4975
noise        input_noise_na            0.50284                 0.70903                 0.73                    0.51496                 0.52217                 0.68458
noise        circuit_noise_kpa         0.20952                 0.29543                 0.30417                 0.21457                 0.21757                 0.28524
noise        resistor_noise_kpa        0                       0                       0                       0                       0                       0
noise        cint_pf                   7.9351                  8.9766                  10.076                  8.9515                  10.043                  7.9553
noise        sampled_noise_kpa         0.041753                0.061152                0.068105                0.046675                0.051955                0.054691
core_dc      drain_s_0kpa_mv           -0.0035366              0.0010754               0.0071559               -0.027515               -0.025497               0.025706
core_dc      drain_r_0kpa_mv           -0.0032008              0.0013314               0.0074909               -0.027349               -0.025351               0.026278
core_dc      diff_0kpa_na              -0.49543                -0.12061                -0.092801               -0.16778                -0.18726                -0.23037
core_dc      idd_core_ua               12.588                  12.594                  12.372                  12.372                  12.5                    12.437
core_dc      mirror_in_v               1.2158                  0.90488                 0.87939                 0.78899                 0.80011                 1.2908
core_dc      mirror_gate_v             0.60893                 0.43828                 0.46327                 0.26084                 0.24893                 0.82327
core_dc      gate_s_v                  0.84977                 0.666                   0.61682                 0.76894                 0.79297                 0.67383
core_dc      gate_r_v                  0.84387                 0.66182                 0.61293                 0.76669                 0.79057                 0.66643
core_dc      mirror_vsd_in_v           0.2757                  0.39878                 0.39946                 0.27645                 0.27584                 0.39918
core_dc      mirror_vsd_out_v          0.27662                 0.39981                 0.40038                 0.27678                 0.27619                 0.40102
core_dc      mirror_error_top_pct      -0.022467               -0.068947               -0.065595               -0.024713               -0.024947               -0.064252
core_dc      drain_s_500kpa_mv         -0.0042135              9.8446e-06              0.0056586               -0.02839                -0.026219               0.024361
core_dc      drain_r_500kpa_mv         -0.0032008              0.0013314               0.0074909               -0.027349               -0.025351               0.026278
core_dc      diff_500kpa_na            1199.5                  1199.9                  1199.9                  1199.8                  1199.8                  1199.8
core_loop    fc_s                      3.5271e+05..9.5404e+05  2.3996e+05..5.9801e+05  2.1812e+05..5.4581e+05  3.1414e+05..8.5635e+05  2.8706e+05..7.8399e+05  2.674e+05..6.6508e+05
core_loop    ph_s                      -121.5..-113.95         -116.31..-110.16        -114.31..-108.74        -118.94..-112.02        -116.63..-110.08        -118.9..-112.4
core_loop    fc_m                      7.5889e+05..7.9748e+05  5.1013e+05..5.3371e+05  4.5804e+05..4.8459e+05  6.6452e+05..6.9787e+05  5.9912e+05..6.2017e+05  5.7178e+05..6.1748e+05
core_loop    ph_m                      -113.61..-103.67        -111.49..-101.93        -112.9..-101.97         -112.84..-102.76        -109.34..-100.84        -117.5..-105
core_loop    fc_r                      3.5288e+05..9.4794e+05  2.4004e+05..5.9394e+05  2.1821e+05..5.4255e+05  3.1399e+05..8.5039e+05  2.8698e+05..7.7937e+05  2.6759e+05..6.5995e+05
core_loop    ph_r                      -121.76..-114.97        -116.61..-111.19        -114.59..-109.68        -119.18..-112.94        -116.85..-110.91        -119.24..-113.56
core_loop    pm_drain_s_deg            58.5                    63.685                  65.69                   61.058                  63.369                  61.095
core_loop    pm_drain_r_deg            58.242                  63.393                  65.414                  60.822                  63.154                  60.761
core_loop    pm_drain_deg              58.242                  63.393                  65.414                  60.822                  63.154                  60.761
core_loop    fc_drain_mhz              0.95404                 0.59801                 0.54581                 0.85635                 0.78399                 0.66508
sh_switch    sw_gmin_at_v              1.17                    0.86                    0.86                    0.95                    0.95                    0.77
sh_hold      v_track                   1.3999                  1.3997                  1.3997                  1.3999                  1.3999                  1.3999
sh_hold      v_start                   1.3944                  1.3916                  1.3925                  1.3939                  1.3944                  1.3922
sh_hold      v_end                     1.3943                  1.3883                  1.3896                  1.3938                  1.3943                  1.3885
sh_hold      v_track0                  0.79198                 0.64799                 0.64799                 0.648                   0.648                   0.79197
sh_hold      v_start0                  0.79292                 0.64745                 0.64724                 0.64851                 0.64851                 0.79089
sh_hold      idd_sh                    -2.5008e-06             -4.6181e-06             -5.5263e-06             -2.662e-06              -3.1175e-06             -4.3015e-06
sh_hold      pedestal_mv               0.9333                  -0.5416                 -0.7405                 0.5132                  0.5136                  -1.0831
sh_hold      pedestal_fs_mv            -5.577                  -8.13                   -7.133                  -6.025                  -5.515                  -7.728
sh_hold      idd_ua                    2.5008                  4.6181                  5.5263                  2.662                   3.1175                  4.3015
first_cold   span_mv                   558.68                  496.41                  444.33                  488.39                  437.34                  567.27
first_cold   sample_skew_min_ns        0.064218                0.078658                0.081855                0.12426                 0.16402                 0.06881
first_cold   sample_skew_max_ns        0.10088                 0.12993                 0.11741                 0.15448                 0.19052                 0.1059
first_sleep  span_mv                   558.62                  496.43                  444.35                  488.32                  437.27                  567.37
first_sleep  sample_skew_min_ns        0.064509                0.074219                0.075344                0.13395                 0.16746                 0.059278
first_sleep  sample_skew_max_ns        0.10027                 0.12565                 0.1167                  0.16371                 0.19366                 0.09829
overrange    span_mv                   558.77                  496.22                  444.21                  488.48                  437.34                  566.75
overrange    continuous_500_v          1.3511                  1.142                   1.0897                  1.1359                  1.0844                  1.3563
overrange    continuous_600_v          1.5178                  1.2923                  1.2245                  1.2817                  1.216                   1.5283
overrange    continuous_700_v          1.6517                  1.4603                  1.383                   1.4466                  1.3698                  1.731
overrange    continuous_800_v          1.7279                  1.5647                  1.5222                  1.5162                  1.5158                  1.9082
overrange    continuous_1000_v         1.9317                  1.5765                  1.5755                  1.5808                  1.579                   1.9342
overrange    single_500_v              1.3512                  1.1421                  1.0897                  1.136                   1.0844                  1.3564
overrange    single_600_v              1.5179                  1.2923                  1.2245                  1.2817                  1.2161                  1.5283
overrange    single_700_v              1.6518                  1.4604                  1.383                   1.4468                  1.3699                  1.731
overrange    single_800_v              1.728                   1.5648                  1.5223                  1.5163                  1.5159                  1.9083
overrange    single_1000_v             1.9315                  1.5764                  1.5754                  1.5807                  1.5788                  1.934
overrange    continuous_step_mv        76.236                  11.81                   53.303                  64.606                  63.153                  25.946
overrange    single_step_mv            76.19                   11.553                  53.129                  64.39                   62.859                  25.724
overrange    after_1000_500_v          1.3512                  1.1421                  1.0897                  1.136                   1.0844                  1.3563
overrange    after_1000_500_pct        0.044661                0.064372                0.044728                0.059356                0.068477                0.04524
overrange    after_1000_0_v            0.79263                 0.64588                 0.64553                 0.64763                 0.6471                  0.7897
overrange    after_1000_0_pct          0.085465                0.070731                0.055014                0.090985                0.07185                 0.061996
overrange    after_800_0_v             0.79261                 0.64588                 0.64553                 0.64762                 0.64709                 0.7897
overrange    after_800_0_pct           0.081187                0.070018                0.05396                 0.089303                0.070717                0.061723
overrange    settled_500_v             1.3509                  1.1418                  1.0895                  1.1357                  1.0841                  1.3561
overrange    settled_0_v               0.79215                 0.64553                 0.64529                 0.64719                 0.64678                 0.78934
stop         sum_least_v               -0.0028044              -0.0011731              -0.0012505              -0.0033586              -0.0033235              -0.0011739
stop         ds_least_v                -0.00063172             -0.00058152             -0.00060152             -0.00060556             -0.00062204             -0.00060155
stop         dr_least_v                -0.00061472             -0.00057228             -0.00055462             -0.00060515             -0.00062504             -0.00053128
stop         ramp_v                    1.0559                  0.88474                 0.85997                 0.87616                 0.85261                 1.0645
supply_step  out2                      1.3512                  1.1421                  1.0897                  1.1359                  1.0844                  1.3563
supply_step  out3                      1.3545                  1.1453                  1.093                   1.1392                  1.0877                  1.3597
supply_step  out4                      1.3555                  1.1463                  1.0939                  1.1403                  1.0888                  1.3605
supply_step  sup2                      1.98                    1.62                    1.62                    1.62                    1.62                    1.98
supply_step  sup3                      1.99                    1.63                    1.63                    1.63                    1.63                    1.99
supply_step  sup4                      1.99                    1.63                    1.63                    1.63                    1.63                    1.99
supply_step  step_error_raw_mv         1.1725                  1.099                   1.21                    1.0585                  1.0605                  1.2995
bias         tran_ibi                  -6.9632e-07             -1.2943e-06             -1.554e-06              -7.459e-07              -8.7025e-07             -1.2073e-06
bias         tran_vd                   0.27725                 0.22643                 0.22639                 0.22652                 0.22634                 0.27718
bias         sleep                     -2.7787e-11             -1.5043e-09             -1.9015e-09             -1.756e-11              -1.7531e-11             -1.9356e-09
bias         bias_sleep_na             0.027787                1.5043                  1.9015                  0.01756                 0.017531                1.9356
bias         bias_op_diff_pct          4.8217e-05              0.0001702               0.00023009              6.8312e-05              0.00018465              0.00029209
bias         bias_ibs_ua               0.17498                 0.32508                 0.3903                  0.18753                 0.21879                 0.30315
bias         bias_ibs_pin_v            0.85071                 0.74519                 0.75535                 0.49893                 0.48052                 1.1341
bias         bias_ibr_ua               0.17498                 0.32508                 0.3903                  0.18753                 0.21879                 0.30315
bias         bias_ibr_pin_v            0.85071                 0.74519                 0.75535                 0.49893                 0.48052                 1.1341
bias         bias_ibi_ua               0.69632                 1.2943                  1.554                   0.7459                  0.87025                 1.2073
bias         bias_ibi_pin_v            0.80939                 0.6837                  0.69207                 0.45725                 0.43843                 1.0725
bias         bias_ibb_ua               0.24799                 0.45931                 0.54783                 0.26459                 0.31008                 0.42546
bias         bias_ibb_pin_v            0.8573                  0.76165                 0.77201                 0.50553                 0.48715                 1.1501
bias         bias_ibf_ua               0.17546                 0.32606                 0.39145                 0.18809                 0.21944                 0.30399
bias         bias_ibf_pin_v            0.87296                 0.7858                  0.79596                 0.52098                 0.50284                 1.1736
bias         bias_vd_v                 0.27725                 0.22643                 0.22639                 0.22653                 0.22634                 0.27719
bias         bias_vcm_v                0.79199                 0.64683                 0.64673                 0.64711                 0.64658                 0.79181
bias         bias_vd_ratio             0.14002                 0.13977                 0.13975                 0.13983                 0.13971                 0.13999
bias         bias_vcm_ratio            0.39999                 0.39928                 0.39922                 0.39945                 0.39912                 0.3999
bias         bias_idd_ua               1.6456                  2.1872                  2.5834                  1.665                   1.962                   2.1058
bias         bias_divider_ua           0.95768                 0.89958                 1.0582                  0.89983                 1.0577                  0.95763
bias         bias_core_ua              0.68786                 1.2876                  1.5252                  0.76513                 0.90428                 1.1482
bias         bias_r_top1_kohm          309.07                  268.77                  228.45                  268.81                  228.49                  309.02
bias         bias_r_top2_kohm          309.12                  268.8                   228.48                  268.84                  228.52                  309.07
bias         bias_r_top3_kohm          309.17                  268.84                  228.51                  268.88                  228.55                  309.12
bias         bias_r_top4_kohm          309.22                  268.87                  228.54                  268.91                  228.58                  309.17
bias         bias_r_mid1_kohm          268.73                  233.65                  198.61                  233.69                  198.64                  268.68
bias         bias_r_mid2_kohm          268.76                  233.68                  198.63                  233.72                  198.66                  268.71
bias         bias_r_bot_kohm           289.5                   251.7                   213.95                  251.74                  213.99                  289.45
bias         bias_r_deg_kohm           110.01                  95.54                   81.226                  95.668                  81.323                  109.85
ota_p        ota_p_vd_v                0.27725                 0.22643                 0.22639                 0.22653                 0.22634                 0.27719
ota_p        ota_p_offset_mv           0.0098279               0.0022267               0.0030552               -0.017807               -0.01541                0.022752
ota_p        ota_p_idd_ua              1.6285                  3.0642                  3.6768                  1.7282                  2.0192                  2.8763
ota_p        ota_p_gain_db             81.92                   83.43                   82.162                  80.262                  82.617                  82.636
ota_p        ugf                       4.8396e+05              6.3307e+05              7.4787e+05              5.1226e+05              5.9944e+05              5.9707e+05
ota_p        phase                     -111.43                 -109.47                 -109.84                 -111.58                 -111.43                 -109.68
ota_p        ota_p_ugf_mhz             0.48396                 0.63307                 0.74787                 0.51226                 0.59944                 0.59707
ota_p        ota_p_pm_deg              68.568                  70.527                  70.16                   68.415                  68.568                  70.325
ota_p        ota_p_out_min_v           0.1863                  0.30403                 0.31156                 0.18457                 0.19524                 0.29127
ota_p        ota_p_out_max_v           1.8484                  1.4311                  1.4236                  1.4867                  1.4831                  1.7938
ota_p        sleep                     -5.1299e-11             -2.0357e-09             -2.4897e-09             -3.5362e-11             -3.5339e-11             -2.5367e-09
ota_p        ota_p_sleep_na            0.051299                2.0357                  2.4897                  0.035362                0.035339                2.5367
ota_n        ota_n_vcm_v               0.79199                 0.64683                 0.64673                 0.64711                 0.64658                 0.79181
ota_n        ota_n_integ_offset_mv     -0.0076583              -0.0010247              -0.0028202              0.0022342               0.0041421               -0.016398
ota_n        ota_n_buf_offset_mv       -0.016386               -0.013252               -0.014948               -0.0034688              -0.00016374             -0.031256
ota_n        ota_n_integ_idd_ua        7.0358                  13.09                   15.754                  7.5193                  8.7772                  12.246
ota_n        ota_n_buf_idd_ua          2.4943                  4.6091                  5.5201                  2.6533                  3.1077                  4.2941
ota_n        gain                      69.925..83.105          53.756..78.922          51.443..79.361          69.143..80.7            68.812..81.683          54.303..81.594
ota_n        ugf                       8.2137e+05..5.4322e+06  1.0063e+06..6.8353e+06  1.2201e+06..8.1816e+06  8.3832e+05..5.5979e+06  9.576e+05..6.3667e+06   9.9302e+05..6.7242e+06
ota_n        phase                     -115.82..-97.347        -111.77..-97.066        -111.78..-97.233        -113.39..-97.017        -113.09..-96.935        -113.32..-97.402
ota_n        ota_n_integ_1p_gain_db    83.105                  78.922                  79.361                  80.7                    81.683                  81.594
ota_n        ota_n_integ_1p_ugf_mhz    5.4322                  6.8353                  8.1816                  5.5979                  6.3667                  6.7242
ota_n        ota_n_integ_1p_pm_deg     70.505                  70.424                  70.054                  71.327                  71.516                  69.687
ota_n        ota_n_integ_3p_gain_db    83.088                  78.918                  79.358                  80.691                  81.674                  81.586
ota_n        ota_n_integ_3p_ugf_mhz    2.0142                  2.5536                  3.062                   2.0802                  2.3704                  2.5035
ota_n        ota_n_integ_3p_pm_deg     82.516                  82.416                  82.273                  82.829                  82.895                  82.16
ota_n        ota_n_buf_low_1p_gain_db  79.595                  76.379                  77.038                  76.968                  78.007                  78.573
ota_n        ota_n_buf_low_1p_ugf_mhz  2.2218                  2.7224                  3.2935                  2.2684                  2.59                    2.6843
ota_n        ota_n_buf_low_1p_pm_deg   70.238                  71.079                  70.687                  71.084                  71.343                  70.207
ota_n        ota_n_buf_low_3p_gain_db  79.544                  76.363                  77.026                  76.941                  77.982                  78.546
ota_n        ota_n_buf_low_3p_ugf_mhz  0.82137                 1.0063                  1.2201                  0.83832                 0.9576                  0.99302
ota_n        ota_n_buf_low_3p_pm_deg   82.653                  82.934                  82.767                  82.983                  83.065                  82.598
ota_n        ota_n_buf_top_1p_gain_db  69.93                   53.756                  51.443                  69.146                  68.814                  54.303
ota_n        ota_n_buf_top_1p_ugf_mhz  2.5016                  2.9708                  3.5651                  2.5344                  2.8992                  2.9476
ota_n        ota_n_buf_top_1p_pm_deg   64.176                  68.23                   68.217                  66.609                  66.913                  66.681
ota_n        ota_n_buf_top_3p_gain_db  69.925                  53.756                  51.443                  69.142                  68.812                  54.303
ota_n        ota_n_buf_top_3p_ugf_mhz  0.94227                 1.1105                  1.3382                  0.94733                 1.0829                  1.1087
ota_n        ota_n_buf_top_3p_pm_deg   80.116                  81.81                   81.785                  81.168                  81.288                  81.12
ota_n        ota_n_pm_deg              64.176                  68.23                   68.217                  66.609                  66.913                  66.681
ota_n        ota_n_buf_out_min_v       0.41759                 0.33705                 0.31844                 0.41146                 0.42703                 0.30089
ota_n        ota_n_buf_out_max_v       1.8378                  1.4167                  1.4091                  1.4773                  1.4741                  1.7784
ota_n        ota_n_integ_out_max_v     1.8021                  1.3546                  1.3437                  1.4394                  1.4329                  1.7217
core_sleep   vdda_avg_a                -6.2995e-11             -2.058e-09              -2.2402e-09             -4.5545e-11             -4.5472e-11             -2.2995e-09
core_sleep   idd_sleep_core_na         0.062995                2.058                   2.2402                  0.045545                0.045472                2.2995
sh_buffer    err_07_mv                 -0.0069878              -0.020963               -0.022033               -0.010607               -0.0066132              -0.021185
sh_buffer    ib_ua                     0.24799                 0.45931                 0.54783                 0.26459                 0.31008                 0.42546
sh_buffer    err_13_mv                 -0.059528               -0.13438                -0.12812                -0.085459               -0.078268               -0.0848
sh_buffer    idd_ua                    2.4998                  4.6196                  5.5293                  2.6611                  3.1166                  4.3004
sh_buffer    f_unity                   1.1796e+06..1.3038e+06  1.4877e+06..1.6142e+06  1.8014e+06..1.9463e+06  1.2424e+06..1.372e+06   1.4196e+06..1.5679e+06  1.4326e+06..1.5526e+06
sh_buffer    ph_unity                  -102.63..-100.41        -102.04..-100.53        -102.19..-100.76        -102.68..-100.52        -102.51..-100.41        -102.12..-100.59
sh_buffer    pm_deg                    77.368                  77.964                  77.811                  77.325                  77.489                  77.876
sh_buffer    v_high                    1.2999                  1.2999                  1.2999                  1.2999                  1.2999                  1.2999
sh_buffer    v_low                     0.69999                 0.69998                 0.69998                 0.69999                 0.69999                 0.69998
sh_buffer    t_rise                    2.1881e-05              2.1099e-05              2.0915e-05              2.1787e-05              2.1504e-05              2.1182e-05
sh_buffer    t_fall                    4.1634e-05              4.1124e-05              4.0951e-05              4.1568e-05              4.1316e-05              4.1192e-05
sh_buffer    settle_rise_us            1.8813                  1.0989                  0.91468                 1.7871                  1.5045                  1.1822
sh_buffer    settle_fall_us            1.6345                  1.124                   0.95115                 1.5679                  1.3158                  1.1918
sh_buffer    idd_off                   -2.1828e-11             -1.3705e-09             -1.4593e-09             -1.4405e-11             -1.4392e-11             -1.4882e-09
sh_buffer    idd_sleep_na              0.021828                1.3705                  1.4593                  0.014405                0.014392                1.4882
===========  ========================  ======================  ======================  ======================  ======================  ======================  ======================

7.2 Bias resistor moved with temperature
----------------------------------------

The figures at these crossings are given in the following table.

===========  ========================  ======================  ======================  ======================  ======================
Bench        Figure                    ss_cold_rtc             ff_hot_rtc              ss_cold_rtc_combined    ff_hot_rtc_combined
===========  ========================  ======================  ======================  ======================  ======================
channel      sample_skew_min_ns        0.16841                 0.059845                0.1684                  0.059181
channel      sample_skew_max_ns        0.20725                 0.09136                 0.20697                 0.090825
channel      wake_settle_pct           0.17444                 0.01007                 0.56985                 0.011459
channel      wake_conversion           1                       1                       1                       1
loop         sense_ugf_khz             350.52                  641.09                  327.93                  700.99
loop         sense_pm_deg              64.203                  63.345                  64.474                  62.518
loop         reference_ugf_khz         350.62                  639.96                  328.1                   699.53
loop         reference_pm_deg          63.926                  63.166                  64.205                  62.355
loop         sense_full_ugf_khz        350.54                  643.85                  327.9                   704.51
loop         sense_full_pm_deg         64.881                  65.233                  65.103                  64.576
loop         reset_ugf_khz             2612.9                  5048.9                  2459.6                  5496.9
loop         reset_pm_deg              74.944                  75.806                  74.895                  75.708
loop         integrate_ugf_khz         2548.7                  4959.1                  2398.5                  5400.9
loop         integrate_pm_deg          75.635                  76.381                  75.552                  76.298
loop         reset_full_ugf_khz        1928.9                  4892.6                  1718.7                  5349.4
loop         reset_full_pm_deg         68.103                  74.037                  67.154                  74.155
loop         integrate_full_ugf_khz    1903                    4831.5                  1695.2                  5285.4
loop         integrate_full_pm_deg     69.396                  74.31                   68.333                  74.436
loop         buffer_ugf_khz            956.25                  2161.2                  899.85                  2374
loop         buffer_pm_deg             79.329                  78.295                  79.358                  78.211
startup      ibs_ua                    0.1441                  0.46613                 0.13472                 0.51616
startup      ibr_ua                    0.1441                  0.46613                 0.13472                 0.51616
startup      ibi_ua                    0.57312                 1.8566                  0.53581                 2.0559
startup      ibb_ua                    0.20427                 0.6542                  0.19098                 0.72441
startup      ibf_ua                    0.14454                 0.46741                 0.13513                 0.51756
startup      en_start_us               2.8986                  1.5647                  3.0554                  1.4487
startup      ramp_start_us             2.5275                  1.1775                  2.6775                  1.1325
noise        input_noise_na            0.51045                 0.73081                 0.51191                 0.74001
noise        circuit_noise_kpa         0.21269                 0.3045                  0.21329                 0.30834
noise        resistor_noise_kpa        0                       0                       0                       0
noise        cint_pf                   7.8953                  10.098                  7.8806                  10.107
noise        sampled_noise_kpa         0.041561                0.068245                0.041489                0.068301
core_dc      drain_s_0kpa_mv           -0.025497               0.025706                -0.025497               0.025706
core_dc      drain_r_0kpa_mv           -0.025351               0.026278                -0.025351               0.026278
core_dc      diff_0kpa_na              -0.18726                -0.23037                -0.18726                -0.23037
core_dc      idd_core_ua               12.5                    12.437                  12.5                    12.437
core_dc      mirror_in_v               0.80011                 1.2908                  0.80011                 1.2908
core_dc      mirror_gate_v             0.24893                 0.82327                 0.24893                 0.82327
core_dc      gate_s_v                  0.79297                 0.67383                 0.79297                 0.67383
core_dc      gate_r_v                  0.79057                 0.66643                 0.79057                 0.66643
core_dc      mirror_vsd_in_v           0.27584                 0.39918                 0.27584                 0.39918
core_dc      mirror_vsd_out_v          0.27619                 0.40102                 0.27619                 0.40102
core_dc      mirror_error_top_pct      -0.024947               -0.064252               -0.024947               -0.064252
core_dc      drain_s_500kpa_mv         -0.026219               0.024361                -0.026219               0.024361
core_dc      drain_r_500kpa_mv         -0.025351               0.026278                -0.025351               0.026278
core_dc      diff_500kpa_na            1199.8                  1199.8                  1199.8                  1199.8
core_loop    fc_s                      3.466e+05..9.3957e+05   2.2073e+05..5.5197e+05  3.466e+05..9.3957e+05   2.2073e+05..5.5197e+05
core_loop    ph_s                      -121.12..-113.73        -114.49..-108.85        -121.12..-113.73        -114.49..-108.85
core_loop    fc_m                      7.4066e+05..7.7869e+05  4.6666e+05..4.9272e+05  7.4066e+05..7.7869e+05  4.6666e+05..4.9272e+05
core_loop    ph_m                      -113.66..-103.59        -112.81..-102           -113.66..-103.59        -112.81..-102
core_loop    fc_r                      3.464e+05..9.3208e+05   2.2097e+05..5.4892e+05  3.464e+05..9.3208e+05   2.2097e+05..5.4892e+05
core_loop    ph_r                      -121.38..-114.74        -114.77..-109.79        -121.38..-114.74        -114.77..-109.79
core_loop    pm_drain_s_deg            58.878                  65.512                  58.878                  65.512
core_loop    pm_drain_r_deg            58.623                  65.23                   58.623                  65.23
core_loop    pm_drain_deg              58.623                  65.23                   58.623                  65.23
core_loop    fc_drain_mhz              0.93957                 0.55197                 0.93957                 0.55197
sh_switch    sw_gmin_at_v              0.95                    0.76                    0.95                    0.76
sh_hold      v_track                   1.3999                  1.3999                  1.3999                  1.3999
sh_hold      v_start                   1.3931                  1.3935                  1.3931                  1.3935
sh_hold      v_end                     1.393                   1.3906                  1.393                   1.3906
sh_hold      v_track0                  0.648                   0.79198                 0.648                   0.79198
sh_hold      v_start0                  0.64865                 0.79103                 0.64865                 0.79103
sh_hold      idd_sh                    -2.0518e-06             -6.6236e-06             -1.9182e-06             -7.3373e-06
sh_hold      pedestal_mv               0.6507                  -0.9497                 0.6504                  -0.9504
sh_hold      pedestal_fs_mv            -6.77                   -6.427                  -6.768                  -6.428
sh_hold      idd_ua                    2.0518                  6.6235                  1.9182                  7.3373
first_cold   span_mv                   543.19                  451.96                  538.91                  453.56
first_cold   sample_skew_min_ns        0.16551                 0.068262                0.16612                 0.068184
first_cold   sample_skew_max_ns        0.20462                 0.09781                 0.20501                 0.097877
first_sleep  span_mv                   543.09                  452.04                  538.82                  453.67
first_sleep  sample_skew_min_ns        0.16841                 0.059184                0.1684                  0.060784
first_sleep  sample_skew_max_ns        0.2073                  0.090718                0.20697                 0.090825
overrange    span_mv                   542.23                  451.79                  537.96                  453.38
overrange    continuous_500_v          1.191                   1.2412                  1.1868                  1.2427
overrange    continuous_600_v          1.3402                  1.3785                  1.3111                  1.3806
overrange    continuous_700_v          1.4053                  1.5419                  1.3715                  1.5447
overrange    continuous_800_v          1.4823                  1.7371                  1.4477                  1.7404
overrange    continuous_1000_v         1.572                   1.9317                  1.5758                  1.9307
overrange    single_500_v              1.1914                  1.2412                  1.1887                  1.2428
overrange    single_600_v              1.3406                  1.3786                  1.3121                  1.3806
overrange    single_700_v              1.4046                  1.5419                  1.3719                  1.5447
overrange    single_800_v              1.4825                  1.7372                  1.4482                  1.7405
overrange    single_1000_v             1.5717                  1.9316                  1.5767                  1.9306
overrange    continuous_step_mv        65.061                  137.38                  60.445                  137.92
overrange    single_step_mv            64.043                  137.35                  59.845                  137.88
overrange    after_1000_500_v          1.1912                  1.2412                  1.187                   1.2428
overrange    after_1000_500_pct        0.31929                 0.035575                0.37185                 0.032007
overrange    after_1000_0_v            0.64804                 0.78946                 0.64813                 0.78942
overrange    after_1000_0_pct          0.15406                 0.046945                0.21098                 0.043523
overrange    after_800_0_v             0.64799                 0.78945                 0.64804                 0.78941
overrange    after_800_0_pct           0.14621                 0.045697                0.19358                 0.041978
overrange    settled_500_v             1.1894                  1.241                   1.185                   1.2426
overrange    settled_0_v               0.6472                  0.78924                 0.647                   0.78922
stop         sum_least_v               -0.0032109              -0.0012561              -0.0031992              -0.0012544
stop         ds_least_v                -0.00058299             -0.00061583             -0.00057852             -0.00060932
stop         dr_least_v                -0.00058653             -0.00049401             -0.00058323             -0.0004654
stop         ramp_v                    0.89846                 1.01                    0.8963                  1.0116
supply_step  out2                      1.1911                  1.2412                  1.1869                  1.2427
supply_step  out3                      1.1944                  1.2445                  1.1902                  1.2461
supply_step  out4                      1.1956                  1.2453                  1.1914                  1.2469
supply_step  sup2                      1.62                    1.98                    1.62                    1.98
supply_step  sup3                      1.63                    1.99                    1.63                    1.99
supply_step  sup4                      1.63                    1.99                    1.63                    1.99
supply_step  step_error_raw_mv         1.091                   1.299                   1.1185                  1.2945
bias         tran_ibi                  -5.7312e-07             -1.8566e-06             -5.3581e-07             -2.0559e-06
bias         tran_vd                   0.22658                 0.27698                 0.22658                 0.27698
bias         sleep                     -1.7532e-11             -1.9363e-09             -1.7532e-11             -1.9364e-09
bias         bias_sleep_na             0.017532                1.9363                  0.017532                1.9364
bias         bias_op_diff_pct          0.00018877              0.0001182               0.00018877              0.00011807
bias         bias_ibs_ua               0.1441                  0.46613                 0.13472                 0.51616
bias         bias_ibs_pin_v            0.49948                 1.1019                  0.50251                 1.094
bias         bias_ibr_ua               0.1441                  0.46613                 0.13472                 0.51616
bias         bias_ibr_pin_v            0.49948                 1.1019                  0.50251                 1.094
bias         bias_ibi_ua               0.57312                 1.8566                  0.53581                 2.0559
bias         bias_ibi_pin_v            0.45871                 1.0371                  0.46189                 1.0283
bias         bias_ibb_ua               0.20427                 0.6542                  0.19098                 0.72441
bias         bias_ibb_pin_v            0.50608                 1.1191                  0.50912                 1.1116
bias         bias_ibf_ua               0.14454                 0.46741                 0.13513                 0.51756
bias         bias_ibf_pin_v            0.52174                 1.1434                  0.5248                  1.1361
bias         bias_vd_v                 0.22658                 0.27698                 0.22658                 0.27698
bias         bias_vcm_v                0.64726                 0.79121                 0.64726                 0.79121
bias         bias_vd_ratio             0.13986                 0.13989                 0.13986                 0.13989
bias         bias_vcm_ratio            0.39954                 0.3996                  0.39954                 0.3996
bias         bias_idd_ua               1.376                   3.0745                  1.337                   3.2693
bias         bias_divider_ua           0.78265                 1.2946                  0.78265                 1.2946
bias         bias_core_ua              0.59336                 1.78                    0.55438                 1.9748
bias         bias_r_top1_kohm          309.12                  228.42                  309.12                  228.42
bias         bias_r_top2_kohm          309.16                  228.45                  309.16                  228.45
bias         bias_r_top3_kohm          309.2                   228.49                  309.2                   228.49
bias         bias_r_top4_kohm          309.24                  228.53                  309.24                  228.53
bias         bias_r_mid1_kohm          268.74                  198.6                   268.74                  198.6
bias         bias_r_mid2_kohm          268.77                  198.62                  268.77                  198.62
bias         bias_r_bot_kohm           289.5                   213.95                  289.5                   213.95
bias         bias_r_deg_kohm           121.75                  71.507                  129.96                  64.62
ota_p        ota_p_vd_v                0.22658                 0.27698                 0.22658                 0.27698
ota_p        ota_p_offset_mv           -0.01701                0.017376                -0.017253               0.01631
ota_p        ota_p_idd_ua              1.3272                  4.4196                  1.2404                  4.8932
ota_p        ota_p_gain_db             80.34                   83.683                  79.99                   83.81
ota_p        ugf                       3.9519e+05              8.8115e+05              3.6992e+05              9.6388e+05
ota_p        phase                     -111.1                  -110.18                 -111.01                 -110.37
ota_p        ota_p_ugf_mhz             0.39519                 0.88115                 0.36992                 0.96388
ota_p        ota_p_pm_deg              68.904                  69.825                  68.995                  69.634
ota_p        ota_p_out_min_v           0.17909                 0.32766                 0.17688                 0.33745
ota_p        ota_p_out_max_v           1.4919                  1.7755                  1.4932                  1.7705
ota_p        sleep                     -3.534e-11              -2.5374e-09             -3.534e-11              -2.5375e-09
ota_p        ota_p_sleep_na            0.03534                 2.5374                  0.03534                 2.5375
ota_n        ota_n_vcm_v               0.64726                 0.79121                 0.64726                 0.79121
ota_n        ota_n_integ_offset_mv     0.0026965               -0.012501               0.0024438               -0.011921
ota_n        ota_n_buf_offset_mv       -0.0026848              -0.02449                -0.0031332              -0.022984
ota_n        ota_n_integ_idd_ua        5.7645                  18.873                  5.3869                  20.909
ota_n        ota_n_buf_idd_ua          2.0439                  6.615                   1.9106                  7.3285
ota_n        gain                      69.493..80.2            48.8..82.457            69.576..79.95           47.256..82.525
ota_n        ugf                       6.5538e+05..4.3679e+06  1.4835e+06..9.7659e+06  6.1664e+05..4.1124e+06  1.6304e+06..1.0612e+07
ota_n        phase                     -113.21..-96.873        -112.97..-97.599        -113.23..-96.862        -112.82..-97.651
ota_n        ota_n_integ_1p_gain_db    80.2                    82.457                  79.951                  82.525
ota_n        ota_n_integ_1p_ugf_mhz    4.3679                  9.7659                  4.1124                  10.612
ota_n        ota_n_integ_1p_pm_deg     71.756                  68.863                  71.767                  68.655
ota_n        ota_n_integ_3p_gain_db    80.186                  82.452                  79.936                  82.521
ota_n        ota_n_integ_3p_ugf_mhz    1.6187                  3.6635                  1.5232                  3.9893
ota_n        ota_n_integ_3p_pm_deg     82.963                  81.802                  82.964                  81.698
ota_n        ota_n_buf_low_1p_gain_db  76.77                   79.778                  76.598                  80.087
ota_n        ota_n_buf_low_1p_ugf_mhz  1.7759                  3.9969                  1.6715                  4.389
ota_n        ota_n_buf_low_1p_pm_deg   71.444                  69.793                  71.461                  69.686
ota_n        ota_n_buf_low_3p_gain_db  76.729                  79.762                  76.553                  80.072
ota_n        ota_n_buf_low_3p_ugf_mhz  0.65538                 1.4835                  0.61664                 1.6304
ota_n        ota_n_buf_low_3p_pm_deg   83.127                  82.401                  83.138                  82.349
ota_n        ota_n_buf_top_1p_gain_db  69.499                  48.8                    69.583                  47.256
ota_n        ota_n_buf_top_1p_ugf_mhz  1.9916                  4.3414                  1.8753                  4.7477
ota_n        ota_n_buf_top_1p_pm_deg   66.787                  67.035                  66.767                  67.184
ota_n        ota_n_buf_top_3p_gain_db  69.493                  48.8                    69.576                  47.256
ota_n        ota_n_buf_top_3p_ugf_mhz  0.7432                  1.644                   0.6997                  1.8025
ota_n        ota_n_buf_top_3p_pm_deg   81.252                  81.248                  81.245                  81.305
ota_n        ota_n_pm_deg              66.787                  67.035                  66.767                  67.184
ota_n        ota_n_buf_out_min_v       0.42083                 0.32636                 0.41974                 0.33354
ota_n        ota_n_buf_out_max_v       1.4824                  1.7618                  1.4834                  1.7571
ota_n        ota_n_integ_out_max_v     1.445                   1.6912                  1.4457                  1.6827
core_sleep   vdda_avg_a                -4.5473e-11             -2.2995e-09             -4.5473e-11             -2.2995e-09
core_sleep   idd_sleep_core_na         0.045473                2.2995                  0.045473                2.2995
sh_buffer    err_07_mv                 -0.010008               -0.01556                -0.010584               -0.014327
sh_buffer    ib_ua                     0.20427                 0.6542                  0.19098                 0.72441
sh_buffer    err_13_mv                 -0.086476               -0.073691               -0.08762                -0.071058
sh_buffer    idd_ua                    2.051                   6.6223                  1.9174                  7.336
sh_buffer    f_unity                   9.7211e+05..1.0763e+06  2.1392e+06..2.3101e+06  9.1469e+05..1.0133e+06  2.3501e+06..2.5355e+06
sh_buffer    ph_unity                  -102.54..-100.31        -102.33..-100.87        -102.54..-100.3         -102.38..-100.94
sh_buffer    pm_deg                    77.462                  77.671                  77.458                  77.618
sh_buffer    v_high                    1.2999                  1.2999                  1.2999                  1.2999
sh_buffer    v_low                     0.69999                 0.69998                 0.69999                 0.69999
sh_buffer    t_rise                    2.2319e-05              2.0751e-05              2.2487e-05              2.0675e-05
sh_buffer    t_fall                    4.2018e-05              4.0759e-05              4.2162e-05              4.0682e-05
sh_buffer    settle_rise_us            2.3194                  0.75131                 2.4868                  0.67505
sh_buffer    settle_fall_us            2.0185                  0.75947                 2.1619                  0.68243
sh_buffer    idd_off                   -1.4392e-11             -1.4882e-09             -1.4392e-11             -1.4882e-09
sh_buffer    idd_sleep_na              0.014392                1.4882                  0.014392                1.4882
===========  ========================  ======================  ======================  ======================  ======================

A signoff summary lists 30 figures at most, so the tables lack the last
figure of bias and the last 2 figures of ota_n.

8 Rows stated at fewer corners
==============================

A row with its own corners is judged only at those corners, so its figure is
recorded at the crossings but not judged. The rows and their reasons are
listed below.

- function_tt, at tt: the main function at the typical corner alone;
  function_corners holds the same figure at every corner.

- idd_active, at tt: the specification states it at 1.8 V, 27 C and the
  typical process.

- idd_sleep, at ff_hot: the specification states it at the fast corner and
  125 C.

- model_span, at tt: the specification compares the model with the
  transistors at the typical corner.

- seq_bench, at tt: logic simulation, which no analog corner bears on.

- seq_reset, at tt: logic simulation in Icarus, which no analog corner bears
  on.

- seq_violations, at tt: the flow times its own slow and fast corners.

- seq_setup, at tt: the flow times its own slow and fast corners.

- seq_hold, at tt: the flow times its own slow and fast corners.

- model_overrange, at tt: the model is compared with the transistors at the
  typical corner, as for model_span.

9 Notes
=======

The following was seen in the run, outside its rows.

- This run is the fifth of the crossings, the first in which the channel and
  first_sleep decks co-simulate the sequencer's RTL behind its kit-cell
  drivers, while first_cold keeps the sequencer in kit cells at every
  crossing, the first in which every whole-channel deck judges its first
  conversions against a settled pair, and the first with the divider started
  at VSS for the top level's operating point. The fourth, on e27a855, gave
  no figure of the whole-channel decks at ss_hot_lv, because ngspice printed
  an error in its first solution of the operating point; in this run their
  operating points came without an error at every crossing.

- The least step beyond the range is 11.553 mV at ss_hot_lv, where the slow
  process and 1.62 V leave the integrator amplifier the least output current
  at 125 C. The readings still rise at every step from 500 to 1000 kPa.

- The wake is slowest where the bias current is lowest. At
  ss_cold_rtc_combined, with the bias resistor 18% above its
  room-temperature value, the first conversion from cold reads 0.567% of
  span from the settled pair. It is the least margin of that row over every
  crossing run.

- core_dc, core_sleep and sh_switch take their bias from ideal sources, so
  mirror_error, idd_sleep_core_na and sample_switch do not move with xrdeg.
  Each is the same at both rtc crossings of one temperature end.
