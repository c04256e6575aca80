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
bench, the channel bench, the loop and noise benches, and the benches of the
repairs after the first channel review (stop and supply_step). Every figure
is from the schematic, with junction areas and estimated wire loads.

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

=============================  ==========================================================================
Item                           Value
=============================  ==========================================================================
Command                        ``recipe of make crossings, run line by line before the target was added``
Configuration                  crossings/vasgate_crossings.toml
Commit                         e65892a
Uncommitted changes            spice/vasgate_ota_p.spice (modified: xloadn, xloadp)
Commits since the start        c079f8e, which changes spice/vasgate_ota_p.spice
Started                        2026-12-25 01:34 UTC
Wall time                      87 min
Files changed since the start  bench/sh/README.md
=============================  ==========================================================================

3 Crossings
===========

The crossings are listed in the following table, with the length of xrdeg
that each ran and the wall time of its own run.

====================  =======  ======  =======  =========  ==========  ===========  ========
Crossing              Process  VDD, V  Temp, C  Resistors  Capacitors  xrdeg l, um  Run, min
====================  =======  ======  =======  =========  ==========  ===========  ========
ss_cold_hv            ss       1.98    -40      high       low         13           26.0
ss_hot_lv             ss       1.62    125      typical    typical     13           21.6
ff_hot_lv             ff       1.62    125      low        high        13           21.6
tt_cold_lv            tt       1.62    -40      typical    typical     13           25.1
ss_cold_px            ss       1.62    -40      low        high        13           25.0
ff_hot_px             ff       1.98    125      high       low         13           21.0
ss_cold_rtc           ss       1.62    -40      high       low         14.3841      22.0
ff_hot_rtc            ff       1.98    125      low        high        11.4471      19.4
ss_cold_rtc_combined  ss       1.62    -40      high       low         15.3514      22.0
ff_hot_rtc_combined   ff       1.98    125      low        high        10.3471      21.1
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

===================  ==========================  ==========  ==========  ==========  ===========  ==========  ==========  ==========  ==========  =============
Row                  Limit                       Unit        ss_cold_hv  ss_hot_lv   ff_hot_lv    tt_cold_lv  ss_cold_px  ff_hot_px   Worst       Verdict
===================  ==========================  ==========  ==========  ==========  ===========  ==========  ==========  ==========  ==========  =============
span                 at least 400                mV          562.14      498.88      446.34       491.38      439.9       570.43      439.9       met
span_unclipped       at most 3                   %           0.047301    0.046076    0.036305     0.053485    0.032462    0.043371    0.053485    met
function_tt          at most 2                   %           (0.37018)   (0.022867)  (0.024553)   (0.41294)   (0.30321)   (0.092842)  ..          not judged
function_corners     at most 2                   %           0.37018     0.022867    0.024553     0.41294     0.30321     0.092842    0.41294     met
wake                 at most 20                  us          14.4        14.401      14.4         14.401      14.401      14.4        14.401      met
offset               at least -40, at most 40    kPa         not run     not run     not run      not run     not run     not run     ..          not judged
pm_drain             at least 55                 deg         62.186      66.003      66.67        65.128      65.949      64          62.186      met
pm_integrator        at least 55                 deg         72.982      74.517      75.182       75.005      76.289      72.178      72.178      met
pm_buffer            at least 55                 deg         78.596      79.057      78.821       79.088      79.229      78.556      78.556      met
startup              at most 5                   us          2.4066      2.1573      1.8524       2.3638      2.1124      2.1812      2.4066      met
idd_active           at most 35                  uA          not run     not run     not run      not run     not run     not run     ..          not judged
idd_sleep            at most 1                   uA          not run     not run     not run      not run     not run     not run     ..          not judged
model_span           at most 3                   %           not run     not run     not run      not run     not run     not run     ..          not judged
seq_bench            at most 0                   failures    not run     not run     not run      not run     not run     not run     ..          not judged
seq_reset            at most 0                   outputs     not run     not run     not run      not run     not run     not run     ..          not judged
seq_violations       at most 0                   violations  not run     not run     not run      not run     not run     not run     ..          not judged
seq_setup            at least 0                  ns          not run     not run     not run      not run     not run     not run     ..          not judged
seq_hold             at least 0                  ns          not run     not run     not run      not run     not run     not run     ..          not judged
noise                at most 1                   kPa         (0.21612)   (0.28713)   (0.29339)    (0.21903)   (0.22117)   (0.28183)   0.29339     met (stretch)
linearity            at most 1                   %           not run     not run     not run      not run     not run     not run     ..          stretch
mirror_error         at least -0.2, at most 0.2  %           0.016514    0.0040202   0.0030934    0.0055927   0.006242    0.007679    0.016514    met
mirror_follower      at least 55                 deg         66.389      68.513      67.096       67.163      70.656      62.5        62.5        met
sample_switch        at least 50                 uS          1201        974.22      1434.6       202.45      81.52       1746        81.52       met
hold_droop           at most 5                   mV          0.099       MISS 5.049  MISS 60.821  0.091       0.081       4.886       60.821      missed
first_conversion     at most 1                   %           0.056121    0.02792     0.021624     0.030346    0.027768    0.026461    0.056121    met
valid_settled        at most 0.2                 %           0.02243     0.060662    0.060236     0.020731    0.020501    0.059407    0.060662    met
stop_in_integration  at least -0.1               V           -0.0032897  -0.0016233  -0.0013063   -0.0036574  -0.0036796  -0.0012458  -0.0036796  met
supply_step          at least -1, at most 1      mV          -0.715      -0.7955     -0.7015      -0.837      -0.8505     -0.5945     -0.8505     met
===================  ==========================  ==========  ==========  ==========  ===========  ==========  ==========  ==========  ==========  =============

4.2 Bias resistor moved with temperature
----------------------------------------

The figures at these crossings are given in the following table.

===================  ==========================  ==========  ===========  ==========  ====================  ===================  ==========  =============
Row                  Limit                       Unit        ss_cold_rtc  ff_hot_rtc  ss_cold_rtc_combined  ff_hot_rtc_combined  Worst       Verdict
===================  ==========================  ==========  ===========  ==========  ====================  ===================  ==========  =============
span                 at least 400                mV          547.67       453.92      543.91                455.43               453.92      met
span_unclipped       at most 3                   %           0.15788      0.028062    0.17411               0.02609              0.17411     met
function_tt          at most 2                   %           (0.67623)    (0.080399)  (0.88869)             (0.087526)           ..          not judged
function_corners     at most 2                   %           0.67623      0.080399    0.88869               0.087526             0.88869     met
wake                 at most 20                  us          14.401       14.4        14.401                14.4                 14.401      met
offset               at least -40, at most 40    kPa         not run      not run     not run               not run              ..          not judged
pm_drain             at least 55                 deg         62.809       65.159      62.956                64.273               62.809      met
pm_integrator        at least 55                 deg         74.135       73.96       74.158                73.763               73.763      met
pm_buffer            at least 55                 deg         79.305       78.26       79.334                78.175               78.175      met
startup              at most 5                   us          2.8989       1.5616      3.0553                1.4487               3.0553      met
idd_active           at most 35                  uA          not run      not run     not run               not run              ..          not judged
idd_sleep            at most 1                   uA          not run      not run     not run               not run              ..          not judged
model_span           at most 3                   %           not run      not run     not run               not run              ..          not judged
seq_bench            at most 0                   failures    not run      not run     not run               not run              ..          not judged
seq_reset            at most 0                   outputs     not run      not run     not run               not run              ..          not judged
seq_violations       at most 0                   violations  not run      not run     not run               not run              ..          not judged
seq_setup            at least 0                  ns          not run      not run     not run               not run              ..          not judged
seq_hold             at least 0                  ns          not run      not run     not run               not run              ..          not judged
noise                at most 1                   kPa         (0.2186)     (0.29606)   (0.21932)             (0.29931)            0.29931     met (stretch)
linearity            at most 1                   %           not run      not run     not run               not run              ..          stretch
mirror_error         at least -0.2, at most 0.2  %           0.006242     0.007679    0.006242              0.007679             0.007679    met
mirror_follower      at least 55                 deg         66.341       67.186      66.341                67.186               66.341      met
sample_switch        at least 50                 uS          81.855       2050.2      81.855                2050.2               81.855      met
hold_droop           at most 5                   mV          0.106        3.905       0.108                 3.905                3.905       met
first_conversion     at most 1                   %           0.045461     0.018833    0.07549               0.017324             0.07549     met
valid_settled        at most 0.2                 %           0.023223     0.056861    0.028529              0.056623             0.056861    met
stop_in_integration  at least -0.1               V           -0.0035407   -0.001347   -0.0035342            -0.0013428           -0.0035407  met
supply_step          at least -1, at most 1      mV          -0.802       -0.6165     -0.778                -0.621               -0.802      met
===================  ==========================  ==========  ===========  ==========  ====================  ===================  ==========  =============

5 Misses
========

The misses are listed in the following table, with the cause seen in the
waveforms where one was analysed.

==========  =========  =========  =========  ================
Row         Crossing   Figure     Limit      Bench
==========  =========  =========  =========  ================
hold_droop  ss_hot_lv  5.049 mV   at most 5  sh_hold.droop_mv
hold_droop  ff_hot_lv  60.821 mV  at most 5  sh_hold.droop_mv
==========  =========  =========  =========  ================

The causes follow.

- hold_droop at ss_hot_lv: Most of the droop is junction leakage of the
  hold-node devices at 125 C (about 0.21 nA, as at ff_hot), here on the
  typical Chold of 1.0 pF in place of the 1.13 pF of the high cap corner. In
  a copy of sh_hold with device currents, xswp added 0.043 nA, about 0.9 mV,
  because its gate at 1.62 V is only 0.22 V above the 1.4 V hold node. Held
  at 1.094 V, near the 500 kPa output of the channel at this crossing (1.146
  V), the droop was 4.24 mV.

- hold_droop at ff_hot_lv: The off pfet of the sample switch (xswp) leaks
  the hold node. Its gate is SAMPLE_N at VDDA, 1.62 V, only 0.22 V above the
  1.4 V that sh_hold holds, so at ff and 125 C it conducts in weak
  inversion. In a copy of sh_hold with device currents, the droop of 60.7 mV
  on 1.13 pF over 20 us is 3.4 nA, of which xswp carried 3.25 nA and
  junction leakage the rest. Held at 1.094 V, the 500 kPa output of the
  channel at this crossing (VCM plus the 446 mV span), xswp carried 7 pA and
  the droop was 3.9 mV, as at ff_hot. The 1.4 V of the row lies above what
  the channel reaches at 1.62 V.

6 Benches left out
==================

The following benches were not run at the crossings, for the reasons given.

- model: the real-number model is not built yet.

- offset: the offset row is judged as 3 sigma of 30 mismatch samples at the
  typical corner, so a crossing would need 30 runs of its own and would
  judge no stated row.

- sensor: the array model holds no kit device and follows neither process
  nor temperature, so it prints the same at every corner.

- seqbench: the sequencer's self-checking bench is not built yet, and no
  analog corner bears on it.

- seqflow: the sequencer's flow is not built yet, and it times its own
  corners.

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
channel      wake_conversion           1                       1                       1                       1                       1                       1
channel      first_error_pct           0.056121                0.02792                 0.021624                0.030346                0.019756                0.026461
channel      sleep_error_pct           0.032805                0.025977                0.019743                0.030322                0.027768                0.024205
channel      sample_skew_min_ns        0.063826                0.08054                 0.081126                0.11404                 0.1476                  0.068777
channel      sample_skew_max_ns        0.082702                0.10572                 0.098082                0.13033                 0.1624                  0.084972
loop         sense_ugf_khz             462.18                  548.14                  586.63                  446.68                  471.87                  576.13
loop         sense_pm_deg              62.38                   66.142                  66.77                   65.293                  66.078                  64.197
loop         reference_ugf_khz         462.75                  547.55                  585.84                  446.67                  471.71                  575.74
loop         reference_pm_deg          62.186                  66.003                  66.67                   65.128                  65.949                  64
loop         sense_full_ugf_khz        462.47                  549.97                  588.87                  446.93                  472.21                  578.16
loop         sense_full_pm_deg         63.282                  67.773                  68.515                  66.173                  67.016                  65.891
loop         reset_ugf_khz             4720.2                  5476.7                  6088.4                  4471.4                  4675.8                  5918.5
loop         reset_pm_deg              72.982                  74.517                  75.182                  75.005                  76.289                  72.178
loop         integrate_ugf_khz         4635.6                  5424.2                  6024.2                  4402.6                  4622.1                  5825.9
loop         integrate_pm_deg          73.567                  75.189                  75.765                  75.597                  76.897                  72.811
loop         buffer_ugf_khz            1199.4                  1469                    1779.7                  1223.7                  1396.5                  1450.6
loop         buffer_pm_deg             78.596                  79.057                  78.821                  79.088                  79.229                  78.556
startup      ibs_ua                    0.17498                 0.32508                 0.3903                  0.18753                 0.21879                 0.30315
startup      ibr_ua                    0.17498                 0.32508                 0.3903                  0.18753                 0.21879                 0.30315
startup      ibi_ua                    0.69632                 1.2943                  1.554                   0.7459                  0.87025                 1.2073
startup      ibb_ua                    0.24799                 0.45931                 0.54783                 0.26459                 0.31008                 0.42546
startup      ibf_ua                    0.17546                 0.32606                 0.39145                 0.18809                 0.21944                 0.30399
startup      en_start_us               2.4066                  2.1573                  1.8524                  2.3638                  2.1124                  2.1812
startup      ramp_start_us             1.9375                  1.4175                  1.2275                  2.0125                  1.8075                  1.4975
noise        input_noise_na            0.49542                 0.67178                 0.68718                 0.50272                 0.50809                 0.65872
noise        circuit_noise_kpa         0.20643                 0.27991                 0.28632                 0.20947                 0.21171                 0.27447
core_dc      drain_s_0kpa_mv           -0.0046443              0.0011061               0.0071843               -0.031522               -0.032988               0.025895
core_dc      drain_r_0kpa_mv           -0.0042061              0.0013668               0.0075214               -0.031327               -0.032787               0.026471
core_dc      diff_0kpa_na              -0.49543                -0.12061                -0.092801               -0.16778                -0.18726                -0.23037
core_dc      idd_core_ua               12.191                  12.193                  11.995                  11.993                  12.113                  12.053
core_dc      mirror_in_v               1.2158                  0.90488                 0.87939                 0.78899                 0.80011                 1.2908
core_dc      mirror_gate_v             0.60893                 0.43828                 0.46327                 0.26084                 0.24893                 0.82327
core_dc      gate_s_v                  0.84977                 0.666                   0.61682                 0.76894                 0.79297                 0.67383
core_dc      gate_r_v                  0.84387                 0.66182                 0.61293                 0.76668                 0.79056                 0.66643
core_dc      mirror_vsd_in_v           0.2757                  0.39878                 0.39946                 0.27645                 0.27584                 0.39918
core_dc      mirror_vsd_out_v          0.27662                 0.39981                 0.40038                 0.27678                 0.27619                 0.40102
core_dc      mirror_error_top_pct      -0.022467               -0.068947               -0.065595               -0.024713               -0.024947               -0.064252
core_dc      drain_s_500kpa_mv         -0.0055296              2.014e-05               0.0056773               -0.032558               -0.033987               0.024543
core_dc      drain_r_500kpa_mv         -0.0042061              0.0013668               0.0075214               -0.031327               -0.032787               0.026471
core_dc      diff_500kpa_na            1199.5                  1199.9                  1199.9                  1199.8                  1199.8                  1199.8
core_loop    fc_s                      3.7444e+05..1.0396e+06  2.6242e+05..6.5399e+05  2.3656e+05..5.9196e+05  3.3737e+05..9.2935e+05  3.015e+05..8.4143e+05   2.958e+05..7.3511e+05
core_loop    ph_s                      -121.22..-115.21        -114.43..-107.63        -112.35..-106.24        -118.19..-111.89        -116.11..-111.17        -117.09..-109.81
core_loop    fc_m                      7.5889e+05..7.9748e+05  5.1013e+05..5.3371e+05  4.5804e+05..4.8459e+05  6.6452e+05..6.9787e+05  5.9912e+05..6.2017e+05  5.7178e+05..6.1748e+05
core_loop    ph_m                      -113.61..-103.67        -111.49..-101.93        -112.9..-101.97         -112.84..-102.76        -109.34..-100.84        -117.5..-105
core_loop    fc_r                      3.7487e+05..1.0332e+06  2.6264e+05..6.4952e+05  2.3678e+05..5.8839e+05  3.374e+05..9.2298e+05   3.0157e+05..8.3657e+05  2.962e+05..7.2935e+05
core_loop    ph_r                      -121.37..-116.17        -114.62..-108.63        -112.54..-107.14        -118.33..-112.76        -116.23..-111.94        -117.32..-110.94
core_loop    pm_drain_s_deg            58.784                  65.572                  67.65                   61.812                  63.893                  62.905
core_loop    pm_drain_r_deg            58.629                  65.376                  67.465                  61.67                   63.767                  62.676
core_loop    pm_drain_deg              58.629                  65.376                  67.465                  61.67                   63.767                  62.676
core_loop    fc_drain_mhz              1.0396                  0.65399                 0.59196                 0.92935                 0.84143                 0.73511
sh_switch    sw_gmin_at_v              1.19                    0.91                    1                       0.93                    0.91                    1.35
sh_hold      v_track                   1.3999                  1.3997                  1.3997                  1.3999                  1.3999                  1.3999
sh_hold      v_start                   1.3953                  1.3926                  1.3892                  1.3947                  1.395                   1.3937
sh_hold      v_end                     1.3952                  1.3875                  1.3283                  1.3946                  1.3949                  1.3888
sh_hold      v_track0                  0.79198                 0.64799                 0.64799                 0.648                   0.648                   0.79197
sh_hold      v_start0                  0.79355                 0.6478                  0.64752                 0.64889                 0.64884                 0.79159
sh_hold      idd_sh                    -2.5008e-06             -4.6181e-06             -5.5263e-06             -2.662e-06              -3.1175e-06             -4.3015e-06
sh_hold      pedestal_mv               1.5669                  -0.186                  -0.467                  0.894                   0.8433                  -0.3775
sh_hold      pedestal_fs_mv            -4.588                  -7.122                  -10.489                 -5.15                   -4.869                  -6.172
sh_hold      idd_ua                    2.5008                  4.6181                  5.5263                  2.662                   3.1175                  4.3015
stop         sum_least_v               -0.0032897              -0.0016233              -0.0013063              -0.0036574              -0.0036796              -0.0012459
stop         ds_least_v                -0.00023765             -0.00024409             -0.00016847             -0.00022502             -0.00024966             -0.0001245
stop         dr_least_v                -0.00024394             -0.0001762              -0.00011938             -0.00024699             -0.00027415             -0.00011885
stop         ramp_v                    1.0586                  0.88665                 0.86155                 0.87846                 0.8545                  1.0666
supply_step  out2                      1.3551                  1.1449                  1.0919                  1.1392                  1.0872                  1.3599
supply_step  out3                      1.3585                  1.1483                  1.0953                  1.1425                  1.0905                  1.3634
supply_step  out4                      1.3593                  1.1492                  1.0961                  1.1435                  1.0916                  1.3641
supply_step  sup2                      1.98                    1.62                    1.62                    1.62                    1.62                    1.98
supply_step  sup3                      1.99                    1.63                    1.63                    1.63                    1.63                    1.99
supply_step  sup4                      1.99                    1.63                    1.63                    1.63                    1.63                    1.99
supply_step  step_error_raw_mv         1.285                   1.2045                  1.2985                  1.163                   1.1495                  1.4055
bias         tran_ibi                  -6.9632e-07             -1.2943e-06             -1.554e-06              -7.459e-07              -8.7025e-07             -1.2073e-06
bias         tran_vd                   0.27725                 0.22643                 0.22639                 0.22652                 0.22634                 0.27718
bias         sleep                     -2.7787e-11             -1.5043e-09             -1.9015e-09             -1.7559e-11             -1.7531e-11             -1.9356e-09
bias         bias_sleep_na             0.027787                1.5043                  1.9015                  0.017559                0.017531                1.9356
bias         bias_op_diff_pct          4.8186e-05              0.0001702               0.00023011              6.8312e-05              0.00018465              0.00029206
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
ota_p        ota_p_offset_mv           0.013955                0.0022552               0.0030723               -0.021028               -0.020322               0.022935
ota_p        ota_p_idd_ua              1.4897                  2.805                   3.3832                  1.5866                  1.8503                  2.6441
ota_p        ota_p_gain_db             79.046                  83.314                  82.111                  78.727                  79.997                  82.586
ota_p        ugf                       4.7035e+05              6.3277e+05              7.4779e+05              5.0438e+05              5.8524e+05              5.9701e+05
ota_p        phase                     -114.29                 -109.6                  -109.91                 -113.28                 -113.87                 -109.75
ota_p        ota_p_ugf_mhz             0.47035                 0.63277                 0.74779                 0.50438                 0.58524                 0.59701
ota_p        ota_p_pm_deg              65.715                  70.403                  70.088                  66.725                  66.132                  70.25
ota_p        ota_p_out_min_v           0.18636                 0.30412                 0.31156                 0.18462                 0.19516                 0.29127
ota_p        ota_p_out_max_v           1.847                   1.4295                  1.4228                  1.4852                  1.4807                  1.793
ota_p        sleep                     -4.1792e-08             -3.9878e-08             -4.2207e-08             -3.785e-08              -3.9889e-08             -4.4112e-08
ota_p        ota_p_sleep_na            41.792                  39.879                  42.207                  37.85                   39.889                  44.112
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
core_sleep   vdda_avg_a                -6.2998e-11             -2.0222e-09             -2.2003e-09             -4.5515e-11             -4.5453e-11             -2.2593e-09
core_sleep   idd_sleep_core_na         0.062998                2.0222                  2.2003                  0.045516                0.045453                2.2593
sh_buffer    err_07_mv                 -0.0069875              -0.020909               -0.021981               -0.010607               -0.0066127              -0.021154
sh_buffer    ib_ua                     0.24799                 0.45931                 0.54783                 0.26459                 0.31008                 0.42546
sh_buffer    err_13_mv                 -0.059528               -0.13437                -0.12811                -0.085459               -0.078268               -0.084793
sh_buffer    idd_ua                    2.4998                  4.6196                  5.5293                  2.6611                  3.1166                  4.3004
sh_buffer    f_unity                   1.1796e+06..1.3038e+06  1.4878e+06..1.6142e+06  1.8015e+06..1.9463e+06  1.2424e+06..1.372e+06   1.4196e+06..1.5679e+06  1.4326e+06..1.5526e+06
sh_buffer    ph_unity                  -102.63..-100.41        -102.04..-100.52        -102.19..-100.74        -102.67..-100.51        -102.51..-100.4         -102.12..-100.58
sh_buffer    pm_deg                    77.369                  77.964                  77.813                  77.326                  77.491                  77.878
sh_buffer    v_high                    1.2999                  1.2999                  1.2999                  1.2999                  1.2999                  1.2999
sh_buffer    v_low                     0.69999                 0.69998                 0.69998                 0.69999                 0.69999                 0.69998
sh_buffer    t_rise                    2.1881e-05              2.1099e-05              2.0914e-05              2.1787e-05              2.1504e-05              2.1182e-05
sh_buffer    t_fall                    4.1634e-05              4.1124e-05              4.0951e-05              4.1569e-05              4.1315e-05              4.1192e-05
sh_buffer    settle_rise_us            1.8813                  1.0987                  0.91441                 1.7866                  1.5038                  1.1822
sh_buffer    settle_fall_us            1.6338                  1.124                   0.95111                 1.5691                  1.3151                  1.1923
sh_buffer    idd_off                   -2.1829e-11             -1.3705e-09             -1.4593e-09             -1.4405e-11             -1.4393e-11             -1.4882e-09
sh_buffer    idd_sleep_na              0.021829                1.3705                  1.4593                  0.014405                0.014393                1.4882
===========  ========================  ======================  ======================  ======================  ======================  ======================  ======================

7.2 Bias resistor moved with temperature
----------------------------------------

The figures at these crossings are given in the following table.

===========  ========================  ======================  ======================  ======================  ======================
Bench        Figure                    ss_cold_rtc             ff_hot_rtc              ss_cold_rtc_combined    ff_hot_rtc_combined
===========  ========================  ======================  ======================  ======================  ======================
channel      wake_conversion           1                       1                       1                       1
channel      first_error_pct           0.022434                0.018833                0.07549                 0.017324
channel      sleep_error_pct           0.045461                0.017009                0.035654                0.015637
channel      sample_skew_min_ns        0.14761                 0.068654                0.147                   0.068525
channel      sample_skew_max_ns        0.16937                 0.081885                0.1685                  0.0818
loop         sense_ugf_khz             372.32                  694.48                  347.52                  759.26
loop         sense_pm_deg              62.993                  65.252                  63.134                  64.349
loop         reference_ugf_khz         372.66                  693.67                  347.92                  758.2
loop         reference_pm_deg          62.809                  65.159                  62.956                  64.273
loop         sense_full_ugf_khz        372.35                  697.95                  347.49                  763.63
loop         sense_full_pm_deg         63.71                   67.284                  63.796                  66.557
loop         reset_ugf_khz             3774.5                  7307                    3553.8                  7949.9
loop         reset_pm_deg              74.135                  73.96                   74.158                  73.763
loop         integrate_ugf_khz         3710.5                  7225.5                  3492.4                  7864
loop         integrate_pm_deg          74.828                  74.511                  74.827                  74.311
loop         buffer_ugf_khz            957.07                  2163.6                  900.6                   2376.7
loop         buffer_pm_deg             79.305                  78.26                   79.334                  78.175
startup      ibs_ua                    0.1441                  0.46613                 0.13472                 0.51616
startup      ibr_ua                    0.1441                  0.46613                 0.13472                 0.51616
startup      ibi_ua                    0.57312                 1.8566                  0.53581                 2.0559
startup      ibb_ua                    0.20427                 0.6542                  0.19098                 0.72441
startup      ibf_ua                    0.14454                 0.46741                 0.13513                 0.51756
startup      en_start_us               2.8989                  1.5616                  3.0553                  1.4487
startup      ramp_start_us             2.5275                  1.1775                  2.6775                  1.1325
noise        input_noise_na            0.50163                 0.69373                 0.50344                 0.70172
noise        circuit_noise_kpa         0.20901                 0.28905                 0.20977                 0.29238
core_dc      drain_s_0kpa_mv           -0.032988               0.025895                -0.032988               0.025895
core_dc      drain_r_0kpa_mv           -0.032787               0.026471                -0.032787               0.026471
core_dc      diff_0kpa_na              -0.18726                -0.23037                -0.18726                -0.23037
core_dc      idd_core_ua               12.113                  12.053                  12.113                  12.053
core_dc      mirror_in_v               0.80011                 1.2908                  0.80011                 1.2908
core_dc      mirror_gate_v             0.24893                 0.82327                 0.24893                 0.82327
core_dc      gate_s_v                  0.79297                 0.67383                 0.79297                 0.67383
core_dc      gate_r_v                  0.79056                 0.66643                 0.79056                 0.66643
core_dc      mirror_vsd_in_v           0.27584                 0.39918                 0.27584                 0.39918
core_dc      mirror_vsd_out_v          0.27619                 0.40102                 0.27619                 0.40102
core_dc      mirror_error_top_pct      -0.024947               -0.064252               -0.024947               -0.064252
core_dc      drain_s_500kpa_mv         -0.033987               0.024543                -0.033987               0.024543
core_dc      drain_r_500kpa_mv         -0.032787               0.026471                -0.032787               0.026471
core_dc      diff_500kpa_na            1199.8                  1199.8                  1199.8                  1199.8
core_loop    fc_s                      3.6714e+05..1.0228e+06  2.393e+05..5.986e+05    3.6714e+05..1.0228e+06  2.393e+05..5.986e+05
core_loop    ph_s                      -120.9..-115.05         -112.52..-106.33        -120.9..-115.05         -112.52..-106.33
core_loop    fc_m                      7.4066e+05..7.7869e+05  4.6666e+05..4.9272e+05  7.4066e+05..7.7869e+05  4.6666e+05..4.9272e+05
core_loop    ph_m                      -113.66..-103.59        -112.81..-102           -113.66..-103.59        -112.81..-102
core_loop    fc_r                      3.6717e+05..1.0148e+06  2.3966e+05..5.9551e+05  3.6717e+05..1.0148e+06  2.3966e+05..5.9551e+05
core_loop    ph_r                      -121.06..-116           -112.71..-107.23        -121.06..-116           -112.71..-107.23
core_loop    pm_drain_s_deg            59.098                  67.481                  59.098                  67.481
core_loop    pm_drain_r_deg            58.942                  67.29                   58.942                  67.29
core_loop    pm_drain_deg              58.942                  67.29                   58.942                  67.29
core_loop    fc_drain_mhz              1.0228                  0.5986                  1.0228                  0.5986
sh_switch    sw_gmin_at_v              0.91                    1.35                    0.91                    1.35
sh_hold      v_track                   1.3999                  1.3999                  1.3999                  1.3999
sh_hold      v_start                   1.394                   1.3946                  1.394                   1.3946
sh_hold      v_end                     1.3939                  1.3907                  1.3939                  1.3907
sh_hold      v_track0                  0.648                   0.79198                 0.648                   0.79198
sh_hold      v_start0                  0.64906                 0.79153                 0.64906                 0.79153
sh_hold      idd_sh                    -2.0518e-06             -6.6236e-06             -1.9182e-06             -7.3373e-06
sh_hold      pedestal_mv               1.0605                  -0.4488                 1.0599                  -0.4499
sh_hold      pedestal_fs_mv            -5.916                  -5.284                  -5.913                  -5.286
sh_hold      idd_ua                    2.0518                  6.6235                  1.9182                  7.3373
stop         sum_least_v               -0.0035407              -0.001347               -0.0035342              -0.0013428
stop         ds_least_v                -0.00024317             -0.00013846             -0.00024786             -0.00013961
stop         dr_least_v                -0.00025806             -0.00013907             -0.00025831             -0.0001401
stop         ramp_v                    0.90153                 1.0114                  0.89805                 1.013
supply_step  out2                      1.1958                  1.2436                  1.192                   1.2451
supply_step  out3                      1.1992                  1.247                   1.1955                  1.2485
supply_step  out4                      1.2002                  1.2477                  1.1965                  1.2492
supply_step  sup2                      1.62                    1.98                    1.62                    1.98
supply_step  sup3                      1.63                    1.99                    1.63                    1.99
supply_step  sup4                      1.63                    1.99                    1.63                    1.99
supply_step  step_error_raw_mv         1.198                   1.3835                  1.222                   1.379
bias         tran_ibi                  -5.7312e-07             -1.8566e-06             -5.3581e-07             -2.0559e-06
bias         tran_vd                   0.22658                 0.27698                 0.22658                 0.27698
bias         sleep                     -1.7532e-11             -1.9363e-09             -1.7532e-11             -1.9364e-09
bias         bias_sleep_na             0.017532                1.9363                  0.017532                1.9364
bias         bias_op_diff_pct          0.00018877              0.00011818              0.00018877              0.00011808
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
ota_p        ota_p_offset_mv           -0.026625               0.017499                -0.027867               0.01642
ota_p        ota_p_idd_ua              1.2162                  4.0639                  1.1367                  4.4996
ota_p        ota_p_gain_db             76.328                  83.639                  75.732                  83.769
ota_p        ugf                       3.8088e+05              8.8107e+05              3.5547e+05              9.638e+05
ota_p        phase                     -114.42                 -110.24                 -114.47                 -110.43
ota_p        ota_p_ugf_mhz             0.38088                 0.88107                 0.35546                 0.9638
ota_p        ota_p_pm_deg              65.584                  69.757                  65.527                  69.569
ota_p        ota_p_out_min_v           0.17923                 0.32766                 0.17701                 0.33745
ota_p        ota_p_out_max_v           1.4921                  1.7747                  1.4937                  1.7696
ota_p        sleep                     -3.4231e-08             -5.0998e-08             -3.4192e-08             -5.1097e-08
ota_p        ota_p_sleep_na            34.231                  50.998                  34.193                  51.097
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
core_sleep   vdda_avg_a                -4.5454e-11             -2.2593e-09             -4.5454e-11             -2.2593e-09
core_sleep   idd_sleep_core_na         0.045454                2.2593                  0.045454                2.2593
sh_buffer    err_07_mv                 -0.010008               -0.015529               -0.010583               -0.014296
sh_buffer    ib_ua                     0.20427                 0.6542                  0.19098                 0.72441
sh_buffer    err_13_mv                 -0.086476               -0.073683               -0.087619               -0.07105
sh_buffer    idd_ua                    2.051                   6.6223                  1.9174                  7.336
sh_buffer    f_unity                   9.7211e+05..1.0763e+06  2.1392e+06..2.3102e+06  9.1469e+05..1.0133e+06  2.3501e+06..2.5355e+06
sh_buffer    ph_unity                  -102.54..-100.31        -102.33..-100.86        -102.54..-100.29        -102.38..-100.93
sh_buffer    pm_deg                    77.463                  77.674                  77.459                  77.621
sh_buffer    v_high                    1.2999                  1.2999                  1.2999                  1.2999
sh_buffer    v_low                     0.69999                 0.69998                 0.69999                 0.69999
sh_buffer    t_rise                    2.2319e-05              2.0751e-05              2.2486e-05              2.0675e-05
sh_buffer    t_fall                    4.2017e-05              4.0759e-05              4.2162e-05              4.0682e-05
sh_buffer    settle_rise_us            2.3187                  0.75111                 2.486                   0.67496
sh_buffer    settle_fall_us            2.0168                  0.75916                 2.1616                  0.68212
sh_buffer    idd_off                   -1.4393e-11             -1.4882e-09             -1.4393e-11             -1.4882e-09
sh_buffer    idd_sleep_na              0.014393                1.4882                  0.014393                1.4882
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

9 Notes
=======

The following was seen in the run, outside its rows.

- The start record of this run (build/crossings/run/start.txt) was written
  after the run, because the start step was added to the recipe afterwards.
  It holds the state that git showed at 01:24 UTC, before the run began at
  01:34 UTC: commit e65892a with the two-finger loads of vasgate_ota_p
  uncommitted. That change was committed as c079f8e at 01:50 UTC, during the
  run, and the cells.spice of every run holds the two-finger loads.

- ota_p_sleep_na reads 34 nA to 51 nA at every crossing, the cold ones
  included, which is no leakage. The ota_p bench averages its sleeping copy
  from 2 us to 4 us of a uic transient, and in that window the divider taps
  of the sleeping bias, lifted at the start by the tap capacitors to VDDA,
  still discharge through the divider (VD 48 mV at 2 us and 7.5 mV at 4 us
  at tt_cold_lv). A copy of the sleeping OTA and bias started from its
  operating point drew 0.033 nA at tt_cold_lv and 2.5 nA at ff_hot. The
  ota_n bench measures its sleeping copies in the same window, and its
  ota_n_sleep_na, which the tables leave out, reads 35 nA to 55 nA in the
  run logs.

- The figures that the summaries leave out were read from the run logs.
  bias_out_drop_pct is 2.9 % to 5.3 % and ota_n_integ_out_max_v is 1.34 V to
  1.80 V over the crossings.

- core_dc, core_sleep and sh_switch take their bias from ideal sources, so
  mirror_error, idd_sleep_core_na and sample_switch do not move with xrdeg.
  Each is the same at both rtc crossings of one temperature end.

- hold_droop at ff_hot_px (4.886 mV) is met with little margin. It is taken
  to be the junction leakage of ff_hot (3.905 mV on 1.13 pF, about 0.22 nA)
  on the 0.89 pF Chold of the low cap corner, which gives 4.96 mV. This is
  an estimate and was not simulated apart.
