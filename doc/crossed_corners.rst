Crossed corners
===============

The locked corners pair slow devices with heat, high passives and the low supply (ss_hot) and
fast devices with cold, low passives and the high supply (ff_cold). The specification's ranges
(1.8 V +-5%, -40 to 125 C, the kit's process and res/cap corners) allow other crossings. Each
block's shortest bench runs once at four of them (a fifth, ff at 1.89 V and 125 C, added for
the gate oxide in the fourth run), outside CI, by ``make crossed``. The locked
corners stay as they are; nothing here is a sign-off.

How it runs
-----------

``benches/crossed/crossed.toml`` includes ``signoff/tobra.toml`` (its cells, benches and rows,
and through it the locked limits and corners) and adds four corners. It lives outside
``signoff/``, so CI's ``signoff run`` on ``signoff/*.toml`` never picks it up. ``make crossed``
runs ``signoff sim benches/crossed/crossed.toml BENCH --corner CORNER`` for each bench and corner,
one log a run in ``build/crossed/``, and writes ``build/crossed/summary.txt`` (each run's exit
status, figures and rows). It fails if a run exits non-zero: a bench that could not measure,
or a missed row (signoff sim exits 1 for either). vgrs (0.25 V nominal) scales with the supply,
as in the locked corners.

=========  =======  ======  =====  =======  ========  ====================================================
corner     process  vdd     temp   res/cap  vgrs      crossing
=========  =======  ======  =====  =======  ========  ====================================================
ss_cold    ss       1.71 V  -40 C  high     0.2375 V  slow and cold
ff_hot_lv  ff       1.71 V  125 C  low      0.2375 V  fast and hot at low supply
ss_rclow   ss       1.71 V  125 C  low      0.2375 V  passives against transistors (ss_hot, res/cap low)
ff_rchigh  ff       1.89 V  -40 C  high     0.2625 V  passives against transistors (ff_cold, res/cap high)
ff_hot_hv  ff       1.89 V  125 C  low      0.2625 V  fast and hot at high supply (the gate oxide's worst)
=========  =======  ======  =====  =======  ========  ====================================================

Each block's shortest bench: div2 and ser4 in ``ser``; deser4, deser_ld and clk_div in
``deser``; chan_12mm and pad_esd in ``chan``; pad_esd, rx_term, rx_ls and the slicer's input in
``rxrl``; rx_term and rx_ls in ``rxls``; the slicer in ``slicer``; clk_amp in ``clkamp``;
dly_line in ``deskew``; grs_predrv and grs_driver in ``txdrv``.

What was run
------------

On 2026-12-20, on a working tree mid-change (commits d8db485 to 9ad1721
and uncommitted changes: hand-written deser4 and deser_ld, the stated-trace chan_12mm, and
other blocks mid-redesign, among them pad_esd, grs_predrv and slicer, which chan, rxrl, rxls and
txdrv load):

- ``make -j2 crossed CROSSED_BENCHES="chan rxrl rxls ser deser"`` (09:19-09:41 UTC, 22 min wall,
  30 CPU-min), every run exit 0;
- ``make -j2 crossed CROSSED_BENCHES="rxrl rxls"`` again at 09:44 UTC, after a slicer change at
  09:38, with the same slicer as the locked-corner runs below (the figures below are these);
- for comparison, the locked corners: ``signoff sim signoff/tobra.toml BENCH --corner C`` for ser,
  rxls and rxrl at tt, ss_hot and ff_cold (09:41-09:45 UTC), deser at all three (09:00-09:14 UTC),
  chan at tt (09:05 UTC);
- ``make -j2 crossed CROSSED_BENCHES="txdrv"`` (10:19-10:28 UTC), once the driver's files had
  been unchanged for 50 minutes, and txdrv at the locked corners for comparison (10:28-10:45 UTC);
- ``make -j2 crossed CROSSED_BENCHES="slicer"`` (10:44-10:52 UTC), the slicer's files unchanged
  for 45 minutes, and slicer at the locked corners for comparison (10:52-10:59 UTC).

Not run here: clkamp and deskew, whose blocks and benches were being redesigned until the end
of this work (clk_amp, dly_line); the lane, the model and the offset run. They are in
``CROSSED_BENCHES`` by default: ``make crossed`` runs them once their files are stable.

All figures are schematic (ngspice, kit models, estimated wire loads).

Results
-------

**ser** (div2 and ser4, bench ser): every bit in order at every corner. The even tree's settle
before its drive phase is the smallest at ss_cold, 163 ps against the 150 ps the architecture
asks of ser4; the passives do not move it (ss_rclow equals ss_hot, ff_rchigh equals ff_cold: no
kit resistor or capacitor in the block).

==============================  =====  ======  =======  =======  =========  ========  =========
figure                          tt     ss_hot  ff_cold  ss_cold  ff_hot_lv  ss_rclow  ff_rchigh
==============================  =====  ======  =======  =======  =========  ========  =========
order_errors                    0      0       0        0        0          0         0
bits_compared                   112    112     112      112      112        112       112
ev_setup_ps                     272.9  179.9   323.0    163.3    281.9      179.9     323.0
od_setup_ps                     283.0  203.5   334.9    212.6    291.0      203.5     334.9
ev_wrong_phase, od_wrong_phase  0, 0   0, 0    0, 0     0, 0     0, 0       0, 0      0, 0
power_uw                        392.7  366.6   424.9    341.6    387.7      366.6     424.9
==============================  =====  ======  =======  =======  =========  ========  =========

**deser** (deser4 and deser_ld, bench deser, rows deser_pairs_rst_high, deser_pairs_rst_low,
deser_drift): met at every corner; the word-change window stays inside 1.0-3.2 ns after the
ck250 rise. As for ser, the passives do not move it.

==========================  =====  ======  =======  =======  =========  ========  =========
figure                      tt     ss_hot  ff_cold  ss_cold  ff_hot_lv  ss_rclow  ff_rchigh
==========================  =====  ======  =======  =======  =========  ========  =========
pair_errors_rst_high, _low  0, 0   0, 0    0, 0     0, 0     0, 0       0, 0      0, 0
drift_word_moves            0      0       0        0        0          0         0
drift_edge_crossings        2      2       2        2        2          2         2
change_min_ns               1.756  1.651   1.340    1.641    1.787      1.651     1.340
change_max_ns               2.521  2.677   2.393    2.654    2.502      2.677     2.393
words_checked               17     17      17       17       17         17        17
==========================  =====  ======  =======  =======  =========  ========  =========

**chan** (chan_12mm alone and between two pad_esd): the ladder is ideal R, L, C, so only the
pads move: 4.00 dB at 1 GHz alone, 4.08-4.10 dB with pads, at every corner. One pad's capacitance
at 0 V / -0.25 V: 189.6 / 199.8 fF (ss_cold), 218.0 / 235.5 (ff_hot_lv), 213.1 / 232.3
(ss_rclow), 183.9 / 201.0 fF (ff_rchigh); at tt 187.2 / 214.4 fF.

**rxrl** (pad_esd, rx_term, rx_ls and two slicers; rows rx_return_loss >= 14 dB to 2 GHz and the
stretch rx_return_loss_3g): met at every corner.

========  =====  ======  =======  =======  =========  ========  =========
figure    tt     ss_hot  ff_cold  ss_cold  ff_hot_lv  ss_rclow  ff_rchigh
========  =====  ======  =======  =======  =========  ========  =========
rl_2g_db  22.58  18.12   19.29    20.19    21.84      21.96     21.54
rl_3g_db  19.22  16.29   17.70    17.79    18.91      18.94     18.58
rin_ohm   50.09  59.88   41.75    56.12    46.37      46.77     53.20
cpad_ff   238.3  250.8   232.1    238.8    243.6      244.4     240.1
========  =====  ======  =======  =======  =========  ========  =========

**rxls** (rx_term and rx_ls loaded by two slicers): the gain leaves the architecture's 4 +-15%
(3.4-4.6, review R4) at both passives-against-transistors corners: 3.33 at ss_rclow (-17%) and
4.68 at ff_rchigh (+17%); the locked corners stay inside (3.81-4.11). The gain moves with the
kit's res corner (ss: 3.81 with res high, 3.33 with res low; ff: 4.11 with res low, 4.68 with
res high), which a ratio of two like resistors would not do; the cause is not traced here. The
slicer's trim is divided by this gain (R4): at 3.33 a pad-referred trim step is 1.2x that at
typical, at 4.68 the range 0.85x (see slicer below). Not a locked row; listed here.

=========  =====  ======  =======  =======  =========  ========  =========
figure     tt     ss_hot  ff_cold  ss_cold  ff_hot_lv  ss_rclow  ff_rchigh
=========  =====  ======  =======  =======  =========  ========  =========
gain       3.948  3.807   4.106    3.765    3.573      3.327     4.684
bw_ghz     13.70  10.61   17.99    11.51    16.18      13.74     14.19
vo_v       1.416  1.280   1.495    1.460    1.226      1.291     1.469
rin_ohm    50.11  59.90   41.77    56.15    46.38      46.78     53.22
offset_mv  0.071  1.405   1.181    0.537    0.935      1.007     1.044
pad_dc_mv  15.93  16.28   17.85    9.79     21.22      18.62     16.30
power_uw   1276   1162    1614     712      1700       1507      1293
=========  =====  ======  =======  =======  =========  ========  =========

**txdrv** (grs_predrv and grs_driver into the lane's line: pad_esd, chan_12mm, the far pad and
rx_term; rows gate_oxide and gate_oxide_thick). Run at the four crossed corners with
``make -j2 crossed CROSSED_BENCHES="txdrv"`` (10:19-10:28 UTC) and at the locked corners with
``signoff sim signoff/tobra.toml txdrv --corner C`` (10:28-10:45 UTC), with one version of its
files in every run (grs_predrv as it stood from 09:28 to 10:57 UTC; it changed after these runs).

- ss_cold: **the driver stops working, and the bench could not measure** (exit 1,
  "break-before-make 3 of cap a not measured"). The send-0 level at the TX pad mid-UI is
  -83, -15, -120 and -5 mV at the four sampled 0s (send-1: +150 to +163 mV), and cap A's
  bottom-plate drive gate gbl_a does not rise between 10.3 ns and 38 ns, where the bench looks
  for it. The rows gate_oxide and gate_oxide_thick get no value. A suspect, not shown: the bl
  switches' lowered gate rail vddl (vdd less a pfet_01v8_lvt diode) is 1.19 V at the operating
  point at ss_cold, while at the other corners it runs between 1.30 and 1.62 V, too little for
  the bl gate chain at slow and cold. Figures marked (*) in the table were printed before the bench stopped.
  Rerun at ss_cold with grs_predrv as changed at 10:57 UTC (``signoff sim
  benches/crossed/crossed.toml txdrv --corner ss_cold``, 10:59-11:05 UTC): the same failure, the
  send-0 level -124, -25, -115 and -16 mV at the four sampled 0s, vddl 1.19 V at the operating
  point.
- ff_rchigh: gate_oxide missed, 2.030 V, as at ff_cold (2.030 V, the locked corner's known
  miss, review D3): the passives do not change it.
- The other crossings stay within what the locked corners show: break-before-make is 84-108 ps
  at ss_hot and ss_rclow and 9.8-9.9 ps at ff_cold and ff_rchigh (the architecture's 15-40 ps is
  missed at the locked corners too).

====================================  ==========  ===========  ============  ============  ==========  ===========  ============
figure                                tt          ss_hot       ff_cold       ss_cold       ff_hot_lv   ss_rclow     ff_rchigh
====================================  ==========  ===========  ============  ============  ==========  ===========  ============
launch_mid_mv                         148.2       127.0        165.4         15.4 (*)      132.2       128.3        161.8
launch0_mv                            138.5       101.3        167.5         82.9 (*)      122.8       100.2        161.2
notch_mv                              130.2       82.7         146.3         8.9 (*)       106.4       76.9         145.2
droop_mv                              2.0         12.6         11.3          10.1 (*)      4.7         17.2         5.5
charge_pct                            95.9        93.2         97.1          96.0 (*)      93.3        93.5         96.9
bbm_min_ps, bbm_max_ps                37.7, 66.1  84.3, 105.0  9.9, 36.4     not measured  39.9, 57.8  84.4, 107.6  9.8, 34.2
energy_pj_per_bit                     7.51        6.55         9.36          not measured  7.16        6.65         9.32
vgox_max_v (row gate_oxide, <= 1.95)  1.938       1.847        2.030 missed  not measured  1.832       1.847        2.030 missed
vddl_min_v, vddl_max_v                1.33, 1.49  1.30, 1.48   1.40, 1.54    1.19 (op)     1.45, 1.62  1.30, 1.46   1.41, 1.55
signoff sim exit                      0           0            1             1             0           0            1
====================================  ==========  ===========  ============  ============  ==========  ===========  ============

**slicer** (the slicer alone, driven as rx_ls drives it; rows slicer_decision, trim_range,
trim_step). Run at the four crossed corners with ``make -j2 crossed CROSSED_BENCHES="slicer"``
(10:44-10:52 UTC) and at the locked corners with ``signoff sim signoff/tobra.toml slicer --corner C``
(10:52-10:59 UTC), with one version of the slicer in every run (as it stood from 10:00 to
10:56 UTC; it changed after these runs).
slicer_decision is missed at ss_cold (274.9 ps, the worst), ff_hot_lv (221.7 ps) and ss_rclow
(220.0 ps), as at the locked ss_hot (220.5 ps); trim range and step are met at every corner. The
bench refers the trim to the pad with the front end's nominal gain 4; with the rxls bench's gain
at each corner (arithmetic on the two benches' figures, not a simulation of the two together) the
pad-referred trim range is 37.9 mV at ff_rchigh, under the 40 mV of review R4.

========================================  =====  ============  =======  ============  ============  ============  ===========
figure                                    tt     ss_hot        ff_cold  ss_cold       ff_hot_lv     ss_rclow      ff_rchigh
========================================  =====  ============  =======  ============  ============  ============  ===========
tdec_ps (row slicer_decision, <= 200)     173.1  220.5 missed  121.8    274.9 missed  221.7 missed  220.0 missed  121.8
trim_range_mv (row trim_range, >= 40)     53.9   44.0          44.4     44.0          50.4          44.0          44.4
trim_step_max_mv (row trim_step, <= 2.5)  2.09   1.81          2.34     2.02          2.09          1.81          2.34
offset_mv                                 0.375  0.528         0.907    0.036         0.554         0.528         0.907
energy_fj                                 316.1  263.2         374.1    255.4         362.2         281.9         339.8
monotonic_errors                          0      0             0        0             0             0             0
trim range at rxls gain, mV (estimate)    54.6   46.2          43.2     46.7          56.4          52.9          37.9 (< 40)
trim step at rxls gain, mV (estimate)     2.12   1.90          2.28     2.15          2.34          2.17          2.00
========================================  =====  ============  =======  ============  ============  ============  ===========

Second run: the clock path, the slicer and the pre-driver as adopted
--------------------------------------------------------------------

On 2026-12-20 from 12:00 UTC, on the working tree at commit b9e271d (the adopted clk_amp and
dly_line, the slicer with its preamp and trim, grs_predrv with its logic rail), by
``make -j4 crossed CROSSED_BENCHES="slicer clkamp deskew txdrv"``; each figure below is from that
run's log in ``build/crossed/``, schematic. It ran beside a CI run of the same commit.

==============================================  ===============  ==========  ===========  ============
figure (row)                                    ss_cold          ff_hot_lv   ss_rclow     ff_rchigh
==============================================  ===============  ==========  ===========  ============
slicer tdec_ps (slicer_decision, <= 200)        201.3 m          206.6 m     194.8        no value (*)
slicer trim_range_mv (trim_range, >= 40)        52.5             50.8        42.5         no value (*)
slicer trim_step_max_mv (trim_step, <= 2.5)     2.53 m           1.96        1.65         no value (*)
clkamp settle_min_ns                            20               20          20           20
clkamp duty_err_pct (clk_duty, <= 3)            0.41             0.19        0.38         0.54
deskew range_ps / step_max_ps (>= 500 / <= 30)  1259 / 21.4      989 / 17.4  1214 / 23.8  908 / 16.2
deskew spacing_err_max_ps (dly_spacing, <= 15)  4.0              19.7 m      15.5 m       12.5
deskew duty_err_max_pct                         2.59             1.72        2.36         0.56
txdrv vgox_max_v (gate_oxide, <= 1.95)          no value         1.797       1.766        1.945
txdrv launch_mid_mv                             24.6 (**)        132.5       126.5        161.3
txdrv bbm_min_ps, bbm_max_ps                    no value         33.3, 65.1  97.5, 126.4  7.3, 37.6
==============================================  ===============  ==========  ===========  ============

m: the row is missed there. (*) The bench found no threshold at code 63 in three windows: at
ff with res/cap high the trim pair's tail current reaches the preamp's input tail, so code 63
has no threshold (the slicer's header states the 9% margin that sets the end codes). (**) As in
the first run, the driver's send-0 path stops at ss_cold and the bench could not measure its
break-before-make, so its rows have no value.

Third run: the tree that closes the corners, rx_term and rx_ls extracted
------------------------------------------------------------------------

On 2026-12-20 from 20:20 UTC, on the working tree at commit b4f4e84 (the designs of the
clean-clone CI run of 3a3e4ef; rx_term and rx_ls simulated from their drawn layouts, extracted,
through their layout keys in ``signoff/tobra.toml``), by ``make -j4 crossed
CROSSED_BENCHES="ser deser chan rxrl rxls clkamp deskew txdrv"`` (20:20-20:35 UTC, a slicer
redesign running beside it in another folder, not in these runs), and the clock lane alone by
``make ckpath CORNER=ss_cold``. Each figure is from that run's log in ``build/crossed/``;
schematic, front end extracted where rxrl, rxls and txdrv load it. The slicer bench waits for
the slicer's resizing; it ran after it (below).

================================================  ===============  ===============  ===============  ===============
figure (row)                                      ss_cold          ff_hot_lv        ss_rclow         ff_rchigh
================================================  ===============  ===============  ===============  ===============
ser order_errors; ev_setup_ps / od_setup_ps       0; 163 / 213     0; 282 / 291     0; 180 / 204     0; 323 / 335
deser pair errors, word moves; change_min-max ns  0, 0; 1.64-2.65  0, 0; 1.78-2.50  0, 0; 1.65-2.68  0, 0; 1.34-2.40
chan loss_1g_pads_db; pad C at 0 V, fF            4.09; 189.6      4.10; 218.0      4.10; 213.1      4.08; 183.9
rxrl rl_2g_db / rl_3g_db (>= 14 / stretch 14)     19.7 / 17.2      21.0 / 18.0      21.4 / 18.3      20.6 / 17.7
rxls gain; bw_ghz (front end extracted)           3.76; 3.27       3.57; 4.41       3.33; 4.00       4.68; 3.73
clkamp settle_min_ns; duty_err_pct (<= 3)         20; 0.41         20; 0.19         20; 0.38         20; 0.54
deskew range_ps / step_max_ps (>= 500 / <= 30)    1258 / 21.4      987 / 17.4       1213 / 23.9      906 / 16.4
deskew spacing_err_max_ps (dly_spacing, <= 15)    4.0              19.8 m           15.4 m           12.6
txdrv vgox_max_v (gate_oxide, <= 1.95)            no value (*)     1.796            1.765            1.944
txdrv vgox thick (gate_oxide_thick, <= 5.0)       no value (*)     1.848            1.846            2.055
txdrv launch_mid_mv; bbm_min_ps, bbm_max_ps       no value (*)     132.5; 33, 65    126.5; 98, 126   161.4; 7, 38
================================================  ===============  ===============  ===============  ===============

m: the row is missed there. (*) bench txdrv stops at ss_cold with "break-before-make 3 of cap
a not measured", as in both earlier runs.

The slicer as resized for its second drawing (spice/rx/slicer.spice of commit 666ce28, its
schematic; not kept, see doc/failures.rst), by ``make -j4 crossed CROSSED_BENCHES="slicer"``
(20:49-20:56 UTC):

================================================  =======  =========  ========  =========
figure (row)                                      ss_cold  ff_hot_lv  ss_rclow  ff_rchigh
================================================  =======  =========  ========  =========
tdec_ps (slicer_decision, <= 200)                 196.5    314.4 m    192.1     109.0
trim_range_mv (trim_range, >= 40)                 49.6     52.1       41.8      57.4
trim_step_max_mv (trim_step, <= 2.5)              2.06     1.93       1.65      2.75 m
offset_code; monotonic_errors                     32; 0    32; 0      32; 0     32; 0
energy_fj                                         801      1458       866       1071
================================================  =======  =========  ========  =========

At ff_hot_lv the decisions where q falls take 314 ps and those where it rises 192 ps (the bench
alternates them); the cause is not traced.

Fourth run: a repair of the driver for ss_cold (not kept), and ff at 1.89 V, 125 C
----------------------------------------------------------------------------------

grs_predrv's bl switches (the drive of a 0) take their gate from the lowered rail vddl; the
last inverter of their gate path had its pfet's source on vddl but its n-well on vdd. At
ss_cold vddl is 1.10-1.23 V, and the pfet's 0.5-0.6 V of back bias left it almost no drive:
gbl_a peaked at 0.86-0.89 V about 260 ps into the drive window (a scratch copy of the txdrv
deck with the bl path probed). A repair (commit 8159f4f, not kept: below): that pfet's well
on vddl, the pfet 141 um and the nfet 22 um, the stage before at 9, the vddl diode 800 um. A fifth crossing was
added, ff_hot_hv (ff, 1.89 V, 125 C, res/cap low), the gate oxide's worst: vddl's lvt diode
drops least there. ``make -j4 crossed CROSSED_BENCHES="txdrv"`` (21:18-21:25 UTC, the
repaired driver), schematic, rx_term and rx_ls extracted:

==========================================  ==============  ===========  ============  ===========  ============
figure (row)                                ss_cold         ff_hot_lv    ss_rclow      ff_rchigh    ff_hot_hv
==========================================  ==============  ===========  ============  ===========  ============
signoff sim exit                            0               0            0             0            1
launch_mid_mv                               138.5           131.9        126.4         159.8        147.1
bbm_min_ps, bbm_max_ps                      8.5, 204.9      35.8, 65.0   94.6, 141.3   6.9, 28.8    29.1, 56.4
energy_pj_per_bit                           9.34            10.02        9.36          13.78        12.36
vddl_min_v, vddl_max_v                      1.10, 1.23      1.50, 1.65   1.34, 1.51    1.44, 1.59   1.66, 1.83
vgox_max_v (gate_oxide, <= 1.95)            1.773           1.818        1.765         1.944        2.005 m
vgox_thick_max_v (gate_oxide_thick, <= 5)   1.854           1.848        1.854         2.055        2.044
==========================================  ==============  ===========  ============  ===========  ============

At the locked corners the repair keeps the rows (bench txdrv, scratch runs of the repair in
another folder): gate_oxide 1.857 / 1.763 / 1.9456 V at tt / ss_hot / ff_cold (unchanged at
ff_cold), launch 149.5 / 125.3 / 163.6 mV, energy 10.48 / 8.63 / 14.25 pJ/bit (10.06 / 8.30 /
13.67 before); txrl at tt 20.88 / 19.56 dB. At ss_cold the break-before-make reaches 205 ps
(bl opens late there). The clock lane alone at ss_cold still gives no clock: its TX now sends
(+132 / -110 mV at the TX pad, a scratch copy of ckpath to 16 ns) but ck1g_rx stays at 0 V,
so that stop is in clk_rx.

The repair was not kept: in its clean-clone CI (commit a3722ff) the characterisation's clock
deck at ss_hot found no CKd rise from 18.85 to 22.21 ns, in the slot at delay code 63: the
later bl opening at ss_hot moves the clock lane's duty, and dly_line at code 63 swallows the
shorter half. The driver in the tree is the one before it: it stops at ss_cold as in the first
three runs, and at ff_hot_hv its bl switches see 1.978 V (a scratch copy of the txdrv deck at
ff, 1.89 V, 125 C; not a run of ``make crossed``).

Fifth run: the model bench (characterisation and the trained model)
--------------------------------------------------------------------

On 2026-12-21 from 02:09 UTC, on the working tree at commit e42b789 (the characterisation's
searches widening until they bracket their answer; the designs of d17e79a):
``make crossed CROSSED_BENCHES=model`` (02:09-02:27 UTC, one run at a time, ~4-5 CPU-min a
corner), and for comparison the model bench at the locked corners (``signoff sim
signoff/tobra.toml model --corner C``, 02:00-02:15 UTC). The parameters come from transistor
runs (schematic, rx_term and rx_ls extracted); the rows from the real-number model with the
logic's RTL. No search widened at the three crossings that ran through (two tap passes, six threshold
passes each).

============================================  ========  ========  ========  ===============  =========  ========  ===========  =========
figure (row)                                  tt        ss_hot    ff_cold   ss_cold          ff_hot_lv  ss_rclow  ff_rchigh    ff_hot_hv
============================================  ========  ========  ========  ===============  =========  ========  ===========  =========
signoff sim exit                              0         0         0         1 (driver deck)  0          0         1 (code 63)  0
train_time_us (train_time, <= 40)             16.441    16.441    16.441    --               16.441     16.441    --           16.441
mask_violations_trained (mask_trained, 0)     0         0         0         --               0          0         --           0
mask_violations_skewed (mask_skewed, >= 1)    2639      1832      2294      --               3034       2317      --           2858
out_of_range_timeouts (offset_timeout, >= 1)  1         1         1         --               1          1         --           1
margin_ui_1e12 (margin_1e12, stretch >= 0.2)  0.875     0.844     0.891     --               0.891      0.875     --           0.891
drv_v1_v / drv_v0_v (mV)                      228/224   211/206   231/229   --               213/211    215/208   --           235/233
sl_thr_0 / sl_thr_63 (mV at the pad)          83/-38    74/-34    83/-39    --               86/-41     70/-36    --           93/-41
sl_tap_s (ps)                                 -37.5     -45.8     -30.7     --               -27.8      -17.7     --           -24.9
ck_path_s / ck_spacing_s (ps)                 1718/513  1271/477  1311/525  --               1624/512   1216/509  --           1427/513
ck_dly_63 (ps against code 0)                 1039      1239      904       --               985        1218      --           937
============================================  ========  ========  ========  ===============  =========  ========  ===========  =========

- ss_cold: the characterisation's driver deck stops ("no launch delay fits the pad's
  transitions", mean miss 131 ps): the driver's 0s reach only -16 to -125 mV at mid-UI there
  (its TX pad in that deck), as bench txdrv found (``crossed_txdrv_ss_cold``); listed as
  ``crossed_model_ss_cold``.
- ff_rchigh: the threshold search at trim code 63 does not converge in 6 passes: the even
  slicer gave a 1 at -115 mV right after a +159 mV level and then only 0s from -139 to -111 mV
  over five passes (the odd one a 1 at -67 mV, then 0s to -61 mV). Its decision there follows
  the one before by tens of mV: the slicer with no code-63 threshold at ff_rchigh
  (``crossed_slicer``); listed as ``crossed_model_ff_rchigh``.
- Every model row is met at ff_hot_lv, ss_rclow and ff_hot_hv, with the same train time as at
  the locked corners and a margin at 1e-12 of 0.875-0.891 UI.

Sixth run: the driver's second repair (vddl a divider), the clock lane at ss_cold
----------------------------------------------------------------------------------

On 2026-12-21 from 01:25 to 03:00 UTC, on a working tree beside the fifth run's: the earlier driver at commit d17e79a
("before") and grs_predrv as kept at commit adb8c70 ("after": vddl a divider at 0.85 vdd, bl's
last pfet 62 um; doc/failures.rst, attempt 2), each bench by ``signoff sim CONFIG BENCH
--corner C`` with its own ``--out`` (signoff/tobra.toml for the locked corners,
benches/crossed/crossed.toml for ss_cold and ff_hot_hv); schematic, rx_term and rx_ls
extracted where txdrv loads them. Before-figures at ss_hot for the model bench come from a run
of the earlier driver on this machine (the file checked out for that run alone); txrl before
at tt and ss_hot is the README's CI run of a37e80f, at ff_cold a rerun of the after-deck with
the earlier grs_predrv.

===================================  ================  ================  ================  ==============  ==============
bench txdrv (rows)                   tt before/after   ss_hot b/a        ff_cold b/a       ss_cold after   ff_hot_hv after
===================================  ================  ================  ================  ==============  ==============
signoff sim exit                     0 / 0             0 / 0             0 / 0             0 (1 before)    0
vgox_max_v (gate_oxide, <= 1.95)     1.85694/1.85695   1.76355/1.76356   1.94563/1.94563   1.77332         1.93974
vgox_thick_max_v (gate_oxide_thick)  1.952 / 1.952     1.846 / 1.847     2.061 / 2.062     1.855           2.042
vgox_switch_max_v                    1.837 / 1.837     1.746 / 1.746     1.927 / 1.927     1.751           1.923
launch_mid_mv                        149.3 / 149.9     125.5 / 125.0     165.2 / 165.7     143.8           146.7
launch0_mv                           146.9 / 147.7     105.7 / 102.8     166.1 / 166.5     140.6           --
notch_mv                             139.0 / 135.6     95.6 / 91.2       136.3 / 129.9     134.5           --
droop_mv                             5.3 / 5.7         4.6 / 4.6         9.8 / 9.9         2.2             --
bbm_min_ps, bbm_max_ps               30.9-69.8 /       96.9-123.7 /      8.9-39.8 /        10.0-60.1       29.2-67.8
                                     30.9-69.3         97.0-131.0        8.9-38.8
energy_pj_per_bit                    10.06 / 10.59     8.30 / 8.65       13.67 / 14.49     10.03           12.34
vddl_min_v, vddl_max_v               1.34-1.49 /       1.32-1.48 /       1.40-1.54 /       1.31-1.48       1.45-1.64
                                     1.38-1.56         1.30-1.48         1.46-1.63
===================================  ================  ================  ================  ==============  ==============

After, at the other three crossings (exit 0 each): vgox_max_v 1.7605 / 1.7648 / 1.9440 V,
launch_mid_mv 131.1 / 126.3 / 161.7, bbm 35.9-77.6 / 97.6-130.7 / 7.4-37.8 ps, vddl 1.32-1.48 /
1.32-1.48 / 1.44-1.63 V at ff_hot_lv / ss_rclow / ff_rchigh.

The earlier driver at ss_cold and ff_hot_hv: the bench stops ("break-before-make 3 of cap a not
measured"), and 1.978 V (earlier runs above). bl's gate, scratch copies of the txdrv deck
(ngspice with the compatibility mode signoff sets), edges in the run of 0s and the TX pad's duty in
the 1010 part (the clock lane's pattern), after less before:

==========================================  ==========  ==========  ==========  =========================
figure                                      tt          ss_hot      ff_cold     ss_cold (before / after)
==========================================  ==========  ==========  ==========  =========================
gbl rise at vdd/2; at 0.45 V                -9.2; -5.6  +0.6; -0.5  -9.8; -4.4  none (peak 0.79 V) / 39 ps
                                                                                after gtg
gbl fall at vdd/2                           +0.4        -7.9        +1.1        --
TX pad duty over 1010, points               -0.12       +0.25       -0.19       88.4% / 53.2%
==========================================  ==========  ==========  ==========  =========================

Other benches, after (before):

- txrl, rows tx_return_loss_high / _low: 20.88 / 20.20 dB at tt (20.9 / 20.0), 12.15 / 11.53 at
  ss_hot (12.2 / 11.5), 18.87 / 18.10 at ff_cold (18.87 / 18.30).
- clkamp at ss_hot: duty error 0.38% (0.38), settle_min 20 ns (the bench does not load the driver).
- ckpath (the clock lane alone) at ss_hot: ck1g_rx 49.34% (49.37), CKd 49.59% (49.61), CKd rise
  to CKdb rise 511.3 ps (511.6), drift after SETTLE 0.73 points (0.69), vo step 56.4 mV (57.8);
  every 10 ns window within 0.07 points of before.
- model at ss_hot: every row as before (train 16.441 us, mask_trained 0, mask_skewed 1843 (1832),
  offset time-outs 1, margin 0.844 UI), trim codes 28 / 28 and delay code 36 for bits 0 and 1 as
  before; the characterisation's clock deck kept its one CKd pulse at code 63 (21.033-21.279 ns
  against 21.035-21.273). The first divider (commit f5d102d, 0.806 vdd, ~195 ohm) lost it and
  the bench stopped ("clock: no edge within 1000 ps after 20.493 ns"; doc/failures.rst).
- ckpath at ss_cold: stops, "no clock edges in the window from 10 ns" (exit 1), the TX now
  sending; the cause traced (below).
- lane at ss_cold (``signoff sim benches/crossed/crossed.toml lane --corner ss_cold``, the lane
  bench comes in through signoff/tobra.toml): the driver's characterisation passes, then the
  front end's "threshold search at code 0 did not converge in 6 passes" stops it (exit 1): a
  search sized on the three corners, which is being widened elsewhere; not run further here. Its
  clock deck would next meet the clock stop below.

The clock lane at ss_cold, traced (a scratch copy of ckpath at ss, 1.71 V, -40 C to 40 ns, SETTLE
high to 30 ns): TX pad -122 / +136 mV, RX pad -49 / +81 mV, vo 1.21-1.64 V (0.43 V peak to peak),
clk_amp's x 0.54-0.96 V, y1 0.57-1.10 V, y2 0.00-0.58 V, y3 and ck1g_rx never switch. The node
that stops is y2, S2's output: S1 and S2, self-biased at ~0.79 V, draw 2.4 uA there against 23.7
uA at ss_hot (Vtn + ``|Vtp|`` near vdd), and their gains at 1 GHz fall to 0.62-0.80 (S1) and 1.00
(S2) from 2.1-2.8 and 2.45 (scratch .op and .ac of clk_amp at both corners). At ss_hot the same
chain takes x's 0.45 V to 1.37 V at y1. Not the logic's deadlock: no edge with SETTLE high or after
it falls. Not mended (doc/failures.rst).

Seventh run: clk_amp's first inverters on lvt (not kept), the clock lane at ss_cold
-----------------------------------------------------------------------------------

On 2026-12-21 from 03:07 to 04:05 UTC: clk_amp with S1, its vr twin and S2 on lvt devices, S2's
pfet at 2.2 um (commit ed85ccb) and at 2.1 um (4da33e9), against the tree at 2b1704e ("before";
a copy of that tree with this tree's drawn front end, and for the new bench that copy with
benches/clk_amp.sp of this branch). Each run by ``signoff sim CONFIG BENCH --corner C`` with its
own ``--out`` (``make ckpath CORNER=C`` for ckpath); schematic, rx_term and rx_ls extracted where
the benches load them. Neither design kept: the tree keeps the standard-device clk_amp.

====================================  ===============  ===============  ===============
ckpath (code 0, last window)          before           2.2 um           2.1 um
====================================  ===============  ===============  ===============
tt: ck1g_rx / CKd duty, %             50.27 / 50.35    50.89 / 50.92    50.38 / 50.42
tt: CKd rise to CKdb rise, ps         519.82           525.51           520.42
ss_hot: ck1g_rx / CKd duty, %         49.34 / 49.59    49.00 / 49.21    48.15 / 48.37
ss_hot: CKd rise to CKdb rise, ps     511.3            507.39           498.96
ss_cold: ck1g_rx / CKd duty, %        no clock         49.37 / 47.90    48.68 / 47.19
ss_cold: CKd rise to CKdb rise, ps    no clock         502.89           495.61
====================================  ===============  ===============  ===============

ss_hot before is the sixth run's (adb8c70's driver, the same clk_amp). Bench clkamp (rows
clk_duty and settle_min), 2.1 um: duty error 0.56 / 0.32 / 0.65% at tt / ss_hot / ff_cold
(0.73 / 0.38 / 0.56 before), settle_min 20 ns at each, power 836.8 / 738.5 / 978.9 uW (744.7 /
688.0 / 826.2); at the crossed corners duty error 0.66 / 0.05 / 0.385 / 0.68 / 0.395% and
settle_min 80 / 20 / 10 / 40 / 20 ns at ss_cold / ff_hot_lv / ss_rclow / ff_rchigh / ff_hot_hv
(with 2.2 um: 1.19 / 0.43 / 0.28 / 1.01 / 0.82%, 10 / 20 / 20 / 40 / 20 ns; 20 ns at every
crossing before). Run 4 (the clock lane's 0.43 V peak to peak at vo): clk at 50.29 / 49.47 /
50.72 / 50.12% at tt / ss_hot / ff_cold / ss_cold with 2.1 um; the standard-device clk_amp stops
there at ss_cold ("clk does not run at the clock lane's swing while settle is high"), and runs
at 50.49 / 50.85 / 49.94% at tt / ss_hot / ff_cold with its rows as before (0.73 / 0.38 / 0.56%,
20 ns).

The model bench at ss_hot: with 2.2 um every row met (train 20.065 us as before, mask_skewed
1695 (1445), margin 0.844 UI), the characterisation's code-63 CKd pulse 21.007-21.298 ns
(21.040-21.288 before); with 2.1 um it stops: "clock: no edge within 1000 ps after 20.473 ns",
the code-63 pulse lost.

Not run: ckpath at ff_cold, the lane bench at any corner.

Eighth run: clk_amp with S1 on lvt and an lvt pair beside S2 (kept)
-------------------------------------------------------------------

On 2026-12-21 from 05:50 to 07:30 UTC, on branch wt-ckamp: clk_amp of commit ad06e2c (S1 on lvt, n
0.8 um, p 2.0 um at L 0.35; an lvt pair, n 0.42, p 0.9 um at L 0.35, beside S2's standard pair;
the vr twin on its standard devices) against the tree at 120d7ee ("before"). Bench clkamp:
``signoff sim`` at each corner (ad06e2c's design at the locked corners as committed in a2943dd;
scratch copies of the deck with signoff's corner header gave the same figures at tt and within
0.07 points and 17 uW at ss_hot and ff_cold). ckpath by ``signoff sim benches/crossed/crossed.toml ckpath --corner C`` with its own
``--out``, before and ad06e2c each run on this tree; the model bench by ``signoff sim
signoff/tobra.toml model --corner ss_hot``. All schematic, rx_term, rx_ls and the slicer
extracted where the benches load them.

====================================  ==================  ==================  ==================  ===============
bench clkamp, before / ad06e2c        tt                  ss_hot              ff_cold             ss_cold
====================================  ==================  ==================  ==================  ===============
duty_err_pct (clk_duty, <= 3)         0.73 / 0.07         0.38 / 0.93         0.56 / 0.42         stops / 0.98
settle_min_ns (settle_min)            20 / 20             20 / 20             20 / 20             stops / 20
power_uw                              744.7 / 771.8       688.0 / 706.0       826.2 / 866.5       -- / 633.1
skew_clkb_ps                          12.4 / 13.5         22.9 / 24.3         9.3 / 11.8          -- / 14.0
run 4, clk at the lane's swing, %     50.49 / 49.82       50.85 / 50.81       49.94 / 49.26       stops / 46.31
====================================  ==================  ==================  ==================  ===============

At ss_cold, run 4 with settle high: clk at 37.5% (ad06e2c). ckpath, code 0, the last window
(SETTLE 30 ns, 50-60 ns after it falls):

====================================  ===============  ===============
ckpath                                before           ad06e2c
====================================  ===============  ===============
tt: ck1g_rx / CKd duty, %             50.27 / 50.04    49.51 / 49.26
tt: CKd rise to CKdb rise, ps         534.20           526.45
ss_hot: ck1g_rx / CKd duty, %         49.34 / 49.41    49.42 / 49.47
ss_hot: CKd rise to CKdb rise, ps     529.04           529.66
ff_cold: ck1g_rx / CKd duty, %        50.55 / 50.64    49.23 / 49.32
ff_cold: CKd rise to CKdb rise, ps    540.69           527.45
ss_cold: ck1g_rx / CKd duty, %        no clock         45.10 / 42.86
ss_cold: CKd rise to CKdb rise, ps    no clock         479.29
====================================  ===============  ===============

CKd's duty drifts 0.51 / 0.73 / 0.07 points over the windows after SETTLE falls at tt / ss_hot /
ff_cold before, 0.94 / 0.97 / 0.63 with ad06e2c, 0.29 at ss_cold. In every window the spacing is
CKd's high time plus CKdb's rise 33.7 / 34.7 / 34.1 ps (tt / ss_hot / ff_cold) behind CKd's fall,
the same in both designs (50.5 ps at ss_cold): the spacing follows CKd's duty. The seventh run's
before-figures (519.82 / 511.3 ps) came before the drawn slicer's clock wiring, with CKdb ~16 ps
behind CKd's fall; compared with them first, ad06e2c was reverted (34e7b86), then kept on these
runs.

The model bench at ss_hot with ad06e2c: every row met (train 20.065 us, mask_trained 0,
mask_skewed 1445, offset time-outs 1, margin 0.828 UI), the characterisation's clock deck through
code 63 (ck_dly_63 1237 ps, ck_spacing 493.8 ps).

Op of the inverters (each self-biased alone): S1's self-bias 0.889 / 0.892 / 0.901 / 0.861 V at
tt / ss_hot / ff_cold / ss_cold against S2's standard pair's 0.872 / 0.877 / 0.883 / 0.787 V
(0.875 / 0.883 / 0.883 / 0.834 V with its lvt pair); S1's current 55.3 / 37.9 / 86.0 / 22.0 uA
against 25.5 / 24.0 / 36.9 / 2.5 for the standard pair.

The lane at ss_cold with ad06e2c (``signoff sim benches/crossed/crossed.toml lane --corner
ss_cold``, clk_amp as committed in a2943dd): it runs through. The characterisation passes (327.7
CPU s; the front end's threshold search, which stopped at code 0 before, converges: its slicers
are clocked from the clock lane, which gave no clock there), the RTL trains on the model (20.07 us;
trim codes 31 / 31, delay code 33 for bit 0), and the transistor lane gives 0 bit errors in 128
compared, eye 128.1 mV and 0.926 UI at the RX pad (mask width 0.799 UI), model against
transistors 9.6% on height and 8.0% on width, 11.30 pJ/bit, clock lane 21.4 mW. Missed there:
CKd's duty 42.70% (lane_ckd_duty, 50 +-3%) and CKd-to-CKdb 24.1 ps off (lane_ckd_spacing, 15;
477.6 ps), as in ckpath (42.86%, 479.3 ps).

The model bench at ss_cold (``signoff sim benches/crossed/crossed.toml model --corner ss_cold``,
a2943dd), which stopped in the characterisation's driver deck in the fifth run: every model row
met (train 20.065 us, mask_trained 0, mask_skewed 1722, offset time-outs 1, margin 0.844 UI; the
stress channel trained, 142.3 mV / 0.990 UI). ``crossed_model_ss_cold`` is removed.

Not run: bench clkamp at the crossed corners other than ss_cold, ckpath at the other crossings,
the lane and the model bench at tt and ff_cold with ad06e2c (CI runs them).

What failed
-----------

As of the fifth run (the designs of CI run 3a3e4ef with grs_predrv of adb8c70):

- txdrv: measures at every crossed corner, its rows met (it stopped at ss_cold before); the gate
  oxide at ff_hot_hv is 1.93974 V (1.978 V before). Both by vddl as a divider at 0.85 vdd.
- The clock lane at ss_cold gave no clock (clk_amp's first two inverters in weak inversion
  there). With S1 on lvt and an lvt pair beside S2 (eighth run, kept) it runs: the lane there
  gives 0 bit errors in 128, but CKd runs at 42.7% and 24.1 ps off in its spacing to CKdb
  (``crossed_clock_ss_cold``).
- slicer (second run; the slicer in the tree): decision missed at ss_cold (201.3 ps) and
  ff_hot_lv (206.6 ps), trim step at ss_cold (2.53 mV), no code-63 threshold at ff_rchigh
  (``crossed_slicer``). The resized slicer of 666ce28 (not kept) missed ff_hot_lv (314.4 ps)
  and the step at ff_rchigh (2.75 mV).
- deskew: CKd-to-CKdb spacing missed at ff_hot_lv (19.8 ps) and ss_rclow (15.4 ps), as at the
  locked ss_hot (review E4; ``tobra:spec:dly_spacing``).
- rx_ls gain 3.33 at ss_rclow and 4.68 at ff_rchigh, outside the architecture's 4 +-15% (not a
  locked row; ``crossed_rx_ls_gain``), extracted as on the schematic.
- gate_oxide is met at every crossed corner where it could be measured (1.944 V at ff_rchigh,
  6 mV of margin).
- Met everywhere: ser, deser, chan, rxrl (third run); clkamp at ss_cold with the clk_amp of
  the eighth run (its other crossings not rerun since the seventh).
- model (fifth run): the characterisation stopped at ss_cold (the driver, as above) and stops at
  ff_rchigh (the slicer's threshold at code 63); every model row met at the other three
  (``crossed_model_ff_rchigh``), and at ss_cold in the eighth run.
