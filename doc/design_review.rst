Design review
=============

The plan was reviewed before any design work started. The reviewers had the
specification and the plan and nothing else, and they tried to break the plan
with concrete cases in normal operation, at the corners, with mismatch, in the
other configurations, with planted faults and against the budgets. They
recomputed levels with small ngspice decks on the kit's models, and every level
in the first table comes from those decks, not from this repository's benches.
Each finding changed the plan. No limit of the specification was eased to make
a finding go away.

The reviewers also recomputed the supply current, the output pole, the edges,
the electromigration limits, the characterisation time and the CI time, and
found that they fit. They did not time the slicer's simulations or the KLayout
DRC and LVS runs.

The covering column names the test or run that keeps a finding closed. The
state column tells you which of those exist in this repository. Where it says
"not built yet", the plan is fixed but nothing here checks the fix yet.

The driver ``cml_driver`` is rendered from the design record
``designs/cml_driver.json`` as three cells, the output stage
``driver_output``, the predriver ``driver_predriver`` and the bias cell
``driver_bias``, and it is drawn whole. CI runs signoff's drc, lvs and pex on
the three cells and on the top level, and the project's layout check
(``make check-layout``) on the three cells. Every row of the specification is
simulated on the extracted driver at all five corners by ``signoff run
signoff/cml_driver.toml`` in CI. Figures of earlier states that were taken on
the schematic say so. The record is written by ``make resize``, which sizes
the driver and closes the loop with ngspice at typical. ``make`` renders
netlists and layouts from it and runs no loop. The views, the datasheet and
the slicer are not built yet.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 17 13

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - DR-1
     - high
     - The off predriver transistor had 1.50 V across it at typical (collector 2.15 V, emitter 0.65 V). With the kit's VBE this rose to 1.55 V in DC and 1.61 V on PRBS7 peaks at slow_cold and fast_cold, over the 1.5 V row. The budget had named the output follower (1.3 V) as the highest.
     - The predriver pair gets a cascode with its base near 2.2 V, the shared common-mode drop is 0.25 V, and each output follower gets a collector resistor of about 150 ohm. With PRBS7 at all five corners the highest VCE fell to 1.39 V. The sizer aims at 1.4 V, the minimum breakdown.
     - The ``vce_max`` row at every corner. A sizer test over every npn13G2 of the driver, the predriver pair included, with a case just over 1.5 V.
     - The predriver pair is cascoded, with its cascode base on a divider tap near 2.2 V, and each output follower has a 150 ohm collector resistor. With the record that ``make resize`` wrote at commit ebf9049, the worst VCE on PRBS7 over the five corners is 1.28 V at slow_cold (row ``vce_max`` on the schematic, in the ``signoff run`` of that commit). The first schematic reached 1.64 V (R4-1). The sizer judges the DC VCE of every npn13G2 of the driver, the predriver pair included, at every corner and both rppd tolerance ends, against 1.4 V by design and 1.5 V as the limit. Its highest DC VCE is 1.21 V, on an input follower at slow_cold. ``tests/test_sizer.py`` checks that every npn13G2 and lv MOS of the rendered netlists has headroom rows, and that the predriver pair at 1.501 V is refused under the limit and at 1.401 V under the design rule.
   * - DR-2
     - high
     - The closed loop ran inside the build. With R_BT halved it raised I_MOD from 14 to 18.7 mA and restored 0.93 Vppd at a supply current of 28.3 mA, so the fault went unseen. A cut mirror ratio was undone the same way. A patch to the netlist template alone failed LVS instead of the swing row.
     - The loop writes the committed design record ``designs/<design>.json``. ``make`` renders the netlist and the layout from the record and never runs the loop. Both faults patch the record.
     - The fault entries for the halved load (spec:swing) and the cut mirror ratio (spec:swing and spec:eye). A test that ``make`` runs no loop pass.
     - ``make`` renders from the record and runs no loop, since none exists. The loop runs only in ``make resize``, which writes the record. ``make`` renders from the record and runs no loop. The fault entries ``rppd_halved``, ``mirror_cut_swing`` and ``mirror_cut_eye`` patch the record that ``make resize`` writes, and are caught. ``tests/test_loop.py`` dry-runs ``make all unit signoff`` and finds no ``tupcml resize`` in it, and runs ``make netlist layout`` and finds ``designs/`` unchanged.
   * - DR-3
     - high
     - The netlist was written before the loop ran. When the loop moved the tail ratio from 140 to 152, a layout from the corrected sizing differed from the netlist by 9 % in LVS. A layout from the first sizing lost the correction and gave 0.78 Vppd at slow_cold.
     - The record is the last thing the loop writes, and the netlist, the layout and the views are all rendered from it.
     - signoff's lvs on the driver. A test that runs ``resize`` into ``build/`` and gets the committed record back.
     - lvs runs in CI on ``driver_output``, whose netlist and layout come from the same record. ``tests/test_loop.py`` sizes both configurations again, runs the loop into a folder of the test session and requires both committed records back byte for byte. lvs on the whole driver is not built yet.
   * - DR-4
     - high
     - The views step read ``report.json`` before ``signoff run`` had written it, and wrote the committed LEF. On a clean tree the datasheet step failed, on a used tree it printed the previous run's figures, and [[rebuilt]] compared the LEF with itself.
     - Views are written into ``build/``. The datasheet is made after ``signoff run``. [[rebuilt]] compares the committed ``lef/`` and ``symbols/`` with ``build/``.
     - The [[rebuilt]] entries. A CI step that regenerates the datasheet and compares each figure with the committed one.
     - Not built yet.
   * - DR-5
     - medium
     - In a row D A B B A D the mirror about the row's centre maps A onto A. The OUTP strap spans three pitches and the OUTN strap one, about 10 um apart, so the route-match check fails on OUTP and OUTN.
     - Matched resistors are placed in a grid whose vertical mirror maps each A unit onto a B unit (A B over B A), and the router mirrors about that axis.
     - The route-match item of the layout check on the driver. A placer test with one unit moved, which must fail.
     - ``driver_output`` draws its R_BT units and its switch pair as A B over B A, with a dummy at each row end and a ptap1 guard ring around each array. In the ``make check-layout`` run of commit 7b3b2d9 both arrays' centroids were 0.0 nm apart and every routed pair was equal in length, area and vias on every layer. The command fault ``centroid_moved`` moves one R_BT unit 50 nm after routing, and the check fails it with the centroids 25.0 nm apart.
   * - DR-6
     - medium
     - Mismatch was run at typical only. The specification binds every row at every corner, so four corners had no offset figure.
     - 40 fixed-seed samples are run at each of the five corners.
     - The offset row of the locked limits, whose corners list all five.
     - The row is in the locked limits with all five corners. Its bench is not built yet.
   * - DR-7
     - medium
     - At 14 mA with R_BT 10 % high (rsh 286 ohm/sq) the low side dropped 1.011 V and the output low level was 1.489 V. The conducting cascode then had VBC = 0.42 V at 70 degC, over the 0.4 V rule.
     - I_MOD must lie between 12.4 mA (swing with R_BT 10 % low) and 13.7 mA (VBC with R_BT 10 % high at 70 degC), and is set to 13.1 mA. The output cascode's base tracks the R_BT drop through a scaled replica resistor. The sizer evaluates both ends of every tolerance.
     - A sizer test at both ends of the rppd tolerance, with a case just over the VBC rule. The swing row at fast_cold and low_swing.
     - The sizer evaluates every corner at its own rppd sheet and at both ends of the tolerance. In the ``make resize`` run of commit ebf9049 its I_MOD window is 12.94 mA (the swing plus the tail mirror's 3 sigma of 1.74 %, at slow_cold with low rppd) to 13.91 mA (the last tail ratio for which a replica still holds the output cascode's and the switch's VBC), and the record holds 13.42 mA. The conducting output cascode then has 0.377 V of VBC at fast_cold with high rppd. ``tests/test_sizer.py`` raises the tail ratio past the window, with the predriver loads sized again for each ratio as the sizer sizes them, and finds that rule broken first at high rppd, and refuses 0.401 V where 0.399 V passes. On the schematic the swing row gives 0.863 V at low_swing and 0.874 V at fast_cold in the ``signoff run`` of that commit.
   * - DR-8
     - medium
     - At slow_cold the tail node sat at 0.16 V in DC and 0.03 V at the data crossings. The 140:1 mirror lost 11 % of its current there (11.7 mA at 0.17 V against 13.2 mA at 0.3 V).
     - The cascoded predriver makes room for the 0.25 V common-mode drop, which gives a tail VDS of 0.28 V (slow_cold) to 0.42 V. The sizer holds the tail VDS as a headroom term at slow_cold.
     - The sizer's headroom report at slow_cold. The swing and supply-current rows at slow_cold.
     - The sizer holds the VDS of every mirror output, the tail's included, to at least 0.25 V at every case. Its least tail VDS is 0.377 V in DC at slow_cold, and the PRBS bench's ``tail_vds_min_v`` is 0.30 V there. ``tests/test_sizer.py`` refuses a tail VDS of 0.249 V at slow_cold and passes 0.251 V. The swing and supply-current rows hold at slow_cold on the schematic (0.894 V and 22.9 mA).
   * - DR-9
     - low
     - The series resistor under the predriver tail protected nothing, because that node sits near 0.6 V. A 147 ohm unit left 0.16 V across the NMOS and pulled the predriver current under 3 mA.
     - The resistor is removed. Series resistors remain under the follower sinks, whose emitters sit between 1.0 and 1.5 V.
     - The ``mos_voltage`` row at every corner.
     - No resistor sits in series under any sink (``tests/test_netlist.py`` checks that every follower and replica sink hangs under an npn13G2 cascode, with at most a bleed to VSS beside it). The highest MOS voltage on PRBS7 is 1.08 V at slow_hot, on the replica sink (row ``mos_voltage`` on the schematic).
   * - DR-10
     - low
     - The kit spreads the emitter area of every npn13G2 instance by 10 %, whatever its Nx. A pair of single instances had a VBE-difference sigma of 4.3 mV at Nx 1 and at Nx 4, so the slicer's 10 mV 3-sigma row fails before the ladder and latch add to it.
     - The sizer splits each matched HBT pair into parallel instances placed in common centroid. Four instances a side at 1 mA each gave 3.4 mV. Note that three times 3.4 mV is still 10.2 mV, so four instances alone do not meet the row.
     - The slicer's threshold-offset row with 40 samples. A sizer test of the instance count.
     - ``sizer.matched_instances`` gives the instance count a side from a VT x sqrt(2) x 10 % sigma for a single-instance pair, divided by the root of the count. On 40 seeds of the kit's mismatch models at 27 degC a pair gave 3.77 mV with one instance a side (3.66 mV by the formula) and 1.73 mV with four (1.83 mV), in ``tests/test_sizer.py``. The review's 3.4 mV for four instances came from decks that are not in this repository and is not reproduced. The output switches, the predriver pair and the input followers are drawn as two instances a side, Nx 1 each in the predriver, so that they can be placed in common centroid. The predriver pair's mismatch is the driver's input offset, and its two instances give a VBE-difference sigma of 2.59 mV at 27 degC by the formula. Every other instance count is 1. The slicer is not built yet.
   * - DR-11
     - low
     - At the same bias fT was 0.42 THz from the unity crossing of h21 and 0.35 THz from extrapolation at 20 GHz.
     - fT is extrapolated from the -20 dB per decade region, and the crossing is printed beside it.
     - A characterisation test that compares one point with gm / (2 pi (Cbe + Cbc)) at the same operating point.
     - ``make char`` takes fT where |h21| falls closest to -20 dB per decade and records the unity crossing beside it, 4 to 32 % higher over every table of ``make char`` at commit 3d859f0. ``tests/test_characterise.py`` compares the lowest-current point (0.11 mA/um, Nx = 1, 27 degC, VCE 0.8 V, hbt_typ) with gm / (2 pi (Cbe + Cbc)), 94.9 against 103.9 GHz, within 20 %. Near the peak the quasi-static sum is about 1.5 times the table's fT, because re and rc act on Cbc and the collector is in quasi-saturation, so the test holds only the low-current point.
   * - DR-12
     - low
     - The predriver's output at zero input clips near 0.45 V in most samples, because the chain's DC gain is about 50. It is therefore no input-referred offset.
     - The input-referred offset is the input that zeroes the differential output, found by a DC search.
     - A unit test of that search on a linear case with a known answer.
     - The bench ``benches/input_offset.sp`` bisects the differential input that zeroes the output, and ``tests/test_driver.py`` checks it on a linear stand-in with offsets of +3.7 mV and -12.1 mV and on one outside its bracket, which must fail. On the driver at typical without mismatch it gives -0.003 mV. The bench is not in the sign-off yet, because no row reads it and the datasheet is not built.

Findings of the second review
-----------------------------

A second reading of the plan found three more cases, none of them simulated at
the time. Each was checked with the shortest run that shows it, on the output
stage at five corners, and kept as a row of ``signoff/cml_driver.toml``. The
figures below come from the spec check of ``signoff run
signoff/cml_driver.toml`` on the extracted stage unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 17 13

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R2-1
     - high
     - With VCC up and no reference current, nothing flows in the sinks, so their drains rise towards the followers' emitters. On the output stage, driven by unbiased followers, the tail node sat at 1.35 V to 1.56 V over the five corners (``stage_unbiased`` on the schematic), past the 1.32 V limit of the tail NMOS. The row was measured only with bias present.
     - A bleed rppd of about 2 kohm from the tail node to VSS. It keeps the tail node at 1.03 V to 1.19 V with no reference, and it adds about 0.19 mA in operation (a schematic study at the five corners), so the mirror ratio went from 137 to 135. The follower sinks need the same rule: each sink's drain stays at or below 1.32 V with no bias current.
     - The row ``stage_mos_unbiased`` at all five corners on the extracted stage.
     - Each follower sink sits under an npn13G2 cascode whose base is on a divider tap from VCC (about 1.45 V for the input followers and 1.26 V for the output followers), the output and predriver tails have bleeds, and the replica cascode's emitter has a 20 kohm bleed. With IBIAS open the highest MOS voltage is 1.17 V at slow_hot and the highest VCE 1.34 V at slow_cold, both on the replica branch (rows ``mos_voltage_unbiased`` and ``vce_max_unbiased`` on the schematic). ``stage_mos_unbiased`` holds on the extracted stage (1.20 V at slow_hot).
   * - R2-2
     - high
     - In an A B over B A grid each net has units on both sides of the axis, so it must cross the axis. Its exact mirror image crosses at the same height on the same layer, which shorts OUTP to OUTN.
     - Pads, legs and Metal4 stems are mirror images, and the two nets cross the axis on Metal3 tracks at two heights, OUTP above OUTN. Each net reaches its track with one leg from above and one from below, so the two legs of either net add up to the same length, and both nets have the same vias on each layer. The router measures both routes as it draws them and refuses a pair that differs, and the layout check measures them again from the GDS.
     - signoff's lvs on ``driver_output``. The route-match item of the layout check.
     - Fixed with ``tupcml/layout/router.py`` in the output stage's load array and switch pair, and lvs is clean. In the ``make check-layout`` run of commit 7b3b2d9 OUTP and OUTN had 34.95 um on Metal2, 23.36 um on Metal3 and 27.265 um on Metal4 inside the ring, with 24, 160 and 100 cuts of Via1, Via2 and Via3 each. The predriver's arrays and differential nets and the top level's switch bases, data inputs and outputs are routed the same way since.
   * - R2-3
     - medium
     - With R_BT 10 % low, 13.1 mA leaves only 5 % for I_MOD to fall before the swing misses 0.8 V, and the tail mirror's random error comes mostly from the small reference device. Swing was judged without mismatch, and offset, where the tail error cancels, with it.
     - The stage's swing is measured on 40 mismatch samples at every corner and its lower 3-sigma value is held to 0.8 V. With the 6 x 1 um reference the worst case is 0.815 V at low_swing after extraction, with a sigma of about 6 mV, 0.8 % to 1.0 % of it from the MOS mismatch. A 12 x 2 um reference would halve that sigma (a schematic study), at four times the mirror area.
     - The row ``stage_swing``, 40 samples at all five corners on the extracted stage.
     - The tail mirror's fingers are 12 x 2 um, four times the area of the first 6 x 1 um, which took the stage's lower 3-sigma swing after extraction from 0.815 V to 0.825 V at low_swing (``stage_swing``). With the record from ``make resize`` (13.52 mA) the extracted stage gives 0.840 V and the whole driver's row ``swing_mismatch`` 0.856 V on the schematic, both at low_swing. The sizer now sizes the reference device as the least finger count whose mirror 3 sigma stays under 3 %, from the kit's lv MOS mismatch parameters (one finger, 1.74 % at fast_cold with high rppd), and the I_MOD window's low end adds that 3 sigma. ``tests/test_mismatch.py`` holds the estimate to 40 fixed-seed ngspice samples, and ``tests/test_sizer.py`` refuses a ratio one finger under the window. With the record of commit ebf9049 (ratio 133 against 134 before, because the window sets aside 1.74 % instead of 3 %) the ``signoff run`` of that commit gave 0.850 V for ``swing_mismatch`` and the extracted stage 0.834 V for ``stage_swing``, both at low_swing. The R_BT mismatch is not in the window. With the switch pair drawn as two instances a side and the tail's dummy fingers (commit 7b3b2d9), the ``signoff run`` of that commit gave 0.852 V for ``swing_mismatch`` and 0.826 V for ``stage_swing`` after extraction, both at low_swing.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 17 13

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R3-1
     - medium
     - With the output follower at 2 mA and slow_cold, its low emitter sat at 0.939 V. The sink cascode's base then had to lie between 1.246 V (sink VDS of 0.28 V) and 1.339 V (cascode VBC of 0.4 V), a window of 90 mV. With DR-9's series resistor kept under the sink, no base voltage was left, and the follower current fell by 25 % to 31 %.
     - No series resistor under any sink. The stack of follower, cascode and sink is a headroom term of the sizer at every corner and both ends of the rppd tolerance, and the divider ratio is derived again after the loop's last pass.
     - A sizer test with the base just past each end of the window. The rows ``vce_max``, ``mos_voltage`` and ``swing`` at slow_cold.
     - No series resistor under any sink. The dc bench puts the switch bases at 1.31 V to 1.39 V high and 0.98 V to 1.12 V low, above the plan's 1.0 V, so the window at the 1.26 V tap is wider than the review's. The sizer evaluates the stack of follower, cascode and sink at every case and both rppd ends. The configured output-follower tap of 1.26 V may range from 1.184 V (sink VDS of 0.25 V at slow_cold with low rppd) up to 1.40 V, where it meets the tap above. ``tests/test_sizer.py`` moves taps 5 mV inside and 5 mV past the ends of their windows (both ends of VCP and VTR, the top of VTI and the bottom of VTF). Inside, every rule holds, and past, the rule that set the end is broken. The sizer now also evaluates the unbiased state and derives every tap as the middle of its window in both states, after the sizing and again after each sizing of the closed loop. With the record of commit ebf9049 VTF is 1.296 V in 1.181 V to 1.411 V. ``tests/test_sizer.py`` also moves each tap 5 mV past each end of its window over the slow_cold cases alone, and the rule that set that end at slow_cold refuses it.
   * - R3-2
     - medium
     - The replica branch that sets the output cascode's base sits at 1.88 V to 2.04 V biased and 2.50 V with IBIAS open, so an NMOS directly under it sees 2.0 V to 2.5 V. An npn13G2 cascode on the follower tap puts 1.60 V to 1.76 V across that npn13G2. The predriver cascode base near 2.2 V had the same problem.
     - The replica sink gets its own npn13G2 cascode on a second divider tap, near 1.9 V in this design. Its emitter has a 20 kohm bleed, so that it sits near 1.1 V with IBIAS open instead of floating. The predriver cascode base is taken from a divider tap and needs no sink.
     - The rows ``mos_voltage_unbiased`` and ``vce_max_unbiased``, and ``mos_voltage`` and ``vce_max`` on PRBS7, at every corner.
     - Met on the schematic. The sizer evaluates the unbiased state and derives the replica tap in the middle of its window over both states, 1.947 V in 1.848 V (replica cascode VCE with IBIAS open at slow_cold with low rppd) to 2.047 V (replica sink VDS with IBIAS open at slow_hot). In the ``signoff run`` of commit ebf9049 the replica sink saw 1.221 V at slow_hot and its cascode 1.288 V at slow_cold with IBIAS open, against 1.17 V and 1.34 V with the configured 1.9 V tap, and on PRBS7 the highest MOS voltage was 1.128 V at slow_hot. The replica's five units have their own length, which the sizer chooses to balance the output cascode's and the switch's VBC. On the extracted driver, in the full ``signoff run`` of commit 4a1d597, the two rows hold at 1.207 V (slow_hot) and 1.294 V (slow_cold).

Findings of the driver's first schematic
----------------------------------------

These cases came up when the whole driver was first simulated on PRBS7. Each
changed the circuit before any row was signed.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 17 13

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R4-1
     - high
     - The output followers reached a VCE of 1.41 V to 1.64 V on PRBS7 (1.64 V at fast_cold, ``signoff sim prbs --schematic`` on the first schematic), against 1.17 V to 1.22 V in DC. At each crossing the predriver's tail dips, and the current that recharges the tail and sink capacitance pulled both load nodes down through the common-mode resistor. The falling load node undershot by up to 0.25 V, the follower briefly cut off, and its collector rose towards VCC through the 150 ohm resistor.
     - A MIM capacitor of about 0.9 pF across the common-mode resistor, and one of about 0.6 pF from each follower collector to VCC. A 50 ohm rppd between each follower and its switch base damps the follower's ringing. Three milliamps in the followers alone left 1.58 V at fast_cold, and 100 ohm of series resistance halved the bandwidth.
     - The row ``vce_max`` at every corner.
     - 1.16 V to 1.28 V over the five corners on the schematic, with the bandwidth at 13.96 GHz at slow_hot, with the record of commit ebf9049 in the ``signoff run`` of that commit.
   * - R4-2
     - medium
     - The PRBS7 transient aborted with a timestep of 1.25e-24 s at the corner of a PWL voltage source (12.2884 ns, the start of bit 139's ramp) once the step limit was 1 ps. A tighter reltol, Gear integration, a larger iteration limit and a minimum breakpoint interval did not help, and 0.5 ps and 0.8 ps limits passed by chance.
     - The data sources are behavioural sources with pwl(time, ...), which set no breakpoints. Their last segment is flat, because pwl() extends it past the last corner.
     - The PRBS bench at all five corners in every sign-off run. ``tests/test_measure.py`` checks the generated sources' levels and edges.
     - All five corners run, in about 15 s each on one core.

Review of the driver's schematic
--------------------------------

A reviewer who had no part in the design worked the schematic of commit
83b0c3e with small ngspice decks on the kit's models at the five corners. No
locked row failed on the specification's own benches. Each finding below lies
outside the benches' conditions. The reviewer's decks are not part of this
repository, and figures marked as theirs come from those decks.

The reviewer also tried cases that held. These were supply ramps of 1 ns and
100 ns with the reference present, late or absent, VCC at 5 % either side on
that schematic only, IBIAS at 120 uA, and 50 fF and 100 fF added on 26
internal nodes. Divider-tap mismatch, crossed HBT corners, 64-bit runs, and
0.5 nH to 1 nH between the output pads and R_L were also tried. The reviewer
did not try extraction, package impedance, supply ripple, noise or jitter, or
the PRBS rows with mismatch.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 17 13

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R5-1
     - medium
     - With the inputs held at 2.4 V and 2.2 V while VCC rose from 0 V, the input followers' emitters stayed near 1.5 V while the 1.26 V tap fell with VCC. The input follower sink cascode then reached 1.49 V to 1.51 V of VCE near VCC = 1.65 V (1.507 V at fast_cold, the reviewer's decks), and 1.58 V to 1.74 V on a 1 ns supply ramp.
     - The input followers' sink cascodes get a tap of their own near 1.45 V, made by splitting the divider's third resistor.
     - ``tests/test_driver.py``, a supply sweep from 0 V to 2.5 V with the inputs driven, at the five corners.
     - 1.33 V to 1.37 V in that sweep with the record from ``make resize``, against 1.48 V to 1.52 V with the old tap in the same test. The 1 ns ramp was 1.50 V to 1.52 V with the new tap in the reviewer's decks, and no test here covers ramps.
   * - R5-2
     - medium
     - With IBIAS present and the inputs undriven, the input followers' bases floated while their sinks pulled the emitters down, and the followers settled in open-base avalanche at 1.74 V to 2.01 V of VCE. With the inputs at 0 V the predriver pair reached 1.73 V (the reviewer's decks).
     - A 20 kohm rppd from each input to the 2.2 V tap holds an undriven input near the common mode. A driven input loses under 1 mV to it.
     - ``tests/test_driver.py``, both inputs open with the reference flowing, at the five corners.
     - 1.20 V to 1.28 V with the record from ``make resize``, against 1.74 V to 2.01 V without the holds in the same test. Inputs held at 0 V are outside the specification and are not tested.
   * - R5-3
     - low
     - The input range is narrow and nowhere stated. On PRBS7 a common mode of 2.0 V gave 1.48 V to 1.51 V on an input follower, and 800 mVppd gave 1.42 V to 1.46 V on the output followers (the reviewer's decks).
     - State the input common mode (about 2.05 V to 2.4 V) and the largest swing in the datasheet.
     - The datasheet.
     - Not built yet. The README gives the input levels that the benches use.
   * - R5-4
     - low
     - The swing is proportional to IBIAS. At 80 uA the eye fell to 0.70 V to 0.74 V, and the lower 3 sigma of the swing at low_swing leaves about 5 % for the reference. At VCC = 2.375 V the tail VDS dipped to 0.196 V at slow_cold (the reviewer's decks).
     - State IBIAS within 5 % in the datasheet, or widen the I_MOD window in the sizer.
     - The datasheet, and the sizer's I_MOD window.
     - Not built yet. The README's Sign-off section states the supply and reference current at which the rows are judged, and the cases of VCC and IBIAS low that fail.
   * - R5-5
     - low
     - With 0.5 nH to 2 nH in series with each input and no capacitance at the pin, the input followers oscillated at 53 GHz to 111 GHz. 25 fF or more at each pin kept them stable (the reviewer's decks). A later review found a negative input resistance from about 13 GHz to 117 GHz (-133 ohm at 25 GHz balanced, 2.4 times that at the high input in a static state), and the PRBS7 eye at fast_cold fell to 0.40 V with 2 nH in series.
     - A base stopper in series with each input follower (``predriver.stopper``, 700 ohm). The review's 180 ohm was not enough: on the schematic it left -102.5 ohm at low_swing at the high input, and 600 ohm left 2.8 ohm.
     - ``benches/input_z.sp`` and ``tests/test_input.py``: the least real part of each input's impedance from 0.1 GHz to 200 GHz at every corner, balanced and in both static input states, which must be positive, and the PRBS7 eye at fast_cold with 2 nH in series with each input against the eye row. ``tests/test_impedance.py`` holds the measurement to a hand-calculated stand-in, and ``tests/test_input.py`` holds the bench to the two-port admittances of the same driver.
     - Closed on the schematic. Before the stopper the least real part was -383.5 ohm at 19.1 GHz (slow_hot, high input) and the 2 nH eye 0.396 V. In the ``tests/test_input.py`` run on the record of commit 59dfe1f the least real part is +28.89 ohm at 22.95 GHz (low_swing, high input), every other corner and state lies at +40.1 ohm or above, and the 2 nH eye at fast_cold is 0.868 V. The bandwidth at slow_hot on the schematic rose from 13.1 GHz (the sign-off of commit 1b7ee80) to 13.68 GHz (the ``signoff run --only spec`` run on the record of commit 59dfe1f), so the stopper costs no bandwidth. The input states are 2.4 V and 2.2 V, as the PRBS7 sources drive them. Mismatch and the extracted driver are not run yet.
   * - R5-6
     - low
     - The ac bench took its reference at 10 MHz, where the npn13G2's self-heating holds the gain 1.1 dB to 1.8 dB under the mid-band plateau, so the bandwidth read 19.3 GHz at slow_hot instead of 16.0 GHz.
     - The reference is the gain at 1 GHz.
     - The row ``bandwidth``. ``tests/test_driver.py`` checks the bench against one pole by hand with that reference.
     - 13.96 GHz at slow_hot on the schematic with the record of commit ebf9049 (9 emitters on the switches and cascodes), against 16.0 GHz with the earlier hand-written record (7 emitters).
   * - R5-7
     - low
     - On PRBS7 the switches' VBC reached +0.45 V at slow_hot and +0.43 V at slow_cold, and in DC the output cascode reached +0.42 V at a crossed corner (slow devices with fast HBTs at 70 degC), past the plan's 0.4 V rule (the reviewer's decks).
     - The 0.4 V rule is a DC sizing rule. The transient excursions last a fraction of a bit and no row fails, so nothing was changed.
     - The sizer's headroom report.
     - The sizer holds VBC to 0.4 V in DC at the five corners of the limits, each at both rppd tolerance ends. The highest is 0.377 V, on the conducting output cascode, in the ``make resize`` run of commit ebf9049. The crossed corner of the finding is not a corner of the limits and is not evaluated, and the transient excursions are not part of the sizer.


Review of the bias decoupling, input damping, wire-resistance stand-in and CI budget
------------------------------------------------------------------------------------

One reviewer read the additions to the plan made after the driver's schematic
was complete, rendered the netlists from the committed record, ran ngspice
decks at typical, slow_hot and fast_cold, extracted the drawn output stage and
solved its metal with the current-density mesh. The cap sizes, the split
output switch and the input damping held. Three faults were found.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 17 13

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - R6-1
     - medium
     - With 1 pF from each of VCAS, VCP, VTR, VTI and VTF to VCC, a 1 ns supply ramp at slow_hot with IBIAS open put 1.82 V on the replica sink for 8.3 ns, and 1.81 V and 1.70 V on the input follower sinks. Taking the sink taps to VSS instead puts 2.15 V of VCE on the replica cascode.
     - VCAS keeps its MIM to VCC (``bias.vcas_bypass``, 1 pF), and the divider becomes a compensated divider with a MIM across each segment in inverse proportion to its resistance, 1 pF across the top one (``bias.compensation``, sized by the sizer after the taps settle).
     - ``benches/supply_ramp.sp`` in ``tests/test_driver.py``: VCC from 0 to 2.5 V in 1 ns and 400 ns after it, with and without IBIAS, at the five corners, every lv MOS within 1.32 V and every npn13G2 VCE within 1.5 V. The same test runs a copy with MIMs from every tap to VCC and requires it to go past 1.32 V. The prbs bench prints ``vcas_ripple_mv`` and ``vcp_ripple_mv`` over the measured period, and ``tests/test_measure.py`` and ``tests/test_driver.py`` hold them to a hand value and to ngspice's own peak-to-peak.
     - Closed on the schematic, on the record of commit 59dfe1f. On the ramp the worst lv MOS voltage is 1.218 V with IBIAS and 1.220 V without (slow_hot, the replica sink) and the worst VCE 1.318 V (slow_cold, the replica cascode). The copy with MIMs from the taps to VCC put 1.720 V on the replica sink at slow_hot with and without IBIAS. On PRBS7 the ripple is at most 15.96 mVpp on VCAS (slow_hot) and 2.38 mVpp on VCP (fast_cold) in the ``signoff run --only spec`` run. Runs of the same netlist without the MIMs, made while they were sized and not kept as tests, gave 227.9 mVpp on VCAS and 68.4 mVpp on VCP, and 1.245 V on the replica sink on the ramp. With the MIMs the edges are 0.2 ps to 0.8 ps slower. IBIAS takes about 0.8 us to settle, longer than the 400 ns after the ramp, and a 3 us run at slow_hot and slow_cold showed no later peak. That longer run is not a test. Mismatch and the extracted cells are not run on the ramp.
   * - R6-2
     - high
     - The two-core CI run of commit 4c51a48 took 2278 s, 1176 s of it in the unit tests against a budget of 8 minutes, with only the output stage drawn. The extracted driver, its record faults, the kit's KLayout LVS and the slicer would take CI past 60 minutes. A sizing took 50 s to 80 s on one core, about 70 % of it in the divider-tap search.
     - The tables are read once a process with numpy. The levels read them from plain lists, invert the off devices' VBE directly and solve the divider, the predriver loads and the output network in closed form. Every evaluation while sizing and in the tap search starts from the last levels of its case. The records that ``make resize`` writes are unchanged. The unit tests share their loop runs, netlists and ngspice decks through session fixtures in ``tests/conftest.py``. ``make test`` and ``.ci/run`` print the time of every stage.
     - The stage times in every CI log, and ``make bench-size``, which times both committed configurations against commit 4c51a48 in one run.
     - Closed for the stages built so far. In the clean-clone CI run of commit fe5d707 under ``taskset -c 0,1``, the whole run took 826 s and the unit tests 179 s (821 passed), against 2278 s and 1176 s at commit 4c51a48. ``make bench-size`` at commit fe5d707 gave 12.3 s against 46.5 s for ``cml_driver`` and 10.9 s against 44.0 s for ``driver_ac_0p6``, under the eight times that was aimed at. ``doc/performance.md`` gives the profile that limits it. With the predriver and bias cells drawn and their tests added, the clean-clone two-core run of commit 802b6f2 took 875 s, the unit tests 240 s (996 passed). With the top level drawn and every row on the extracted driver, the clean-clone two-core run of commit de852a0 took 2308 s, the unit tests 243 s (1053 passed), the spec check 1109 s and the faults 836 s, both over their budgets of 15 and 8 minutes (E-3). The kit's KLayout LVS, the slicer and the datasheet are not built, so their stage times are not known yet.
   * - R6-3
     - low
     - The extraction puts every npn13G2 terminal of a net on the net's root node, so the 1.35 ohm feed from the output cascode's emitter to the switch collectors is missing (18 mV at 13.4 mA, which moves the conducting switch's VBC from 0.379 V to 0.397 V at low_swing with high rppd).
     - The mesh of ``tupcml/checks/em.py`` gives the resistance between the npn13G2 terminals of each net, the root node is split per terminal in a copy of the extracted netlist, and the dc, ac and prbs benches run on it at four corners.
     - ``make check-wire-r``, with a hand calculation of one feed.
     - Stood in for, and on the pending list as a tool row. ``make check-wire-r`` reduces the mesh of each net onto Magic's root and the npn13G2 terminals, and onto every device terminal of the five nets that Magic left whole (VCAS, LP, LN, FCP, FCN), splits the root in a copy of the extracted netlist and runs dc, ac and prbs at four corners. ``tests/test_wire_r.py`` holds the output stage's feed to 1.3385 ohm by hand within 4 % (1.322 ohm on the mesh), a feed twice as long to twice the resistance, and a missing GDS, net, terminal or record to a failure. On the extracted top level the feed is 1.318 ohm and 1.369 ohm, and the conducting switch's VBC rises by about 25 mV, to 0.366 V at slow_hot and 0.315 V at low_swing. Swing and eye lose about 6 mV, the bandwidth 0.1 GHz to 0.2 GHz (7.41 GHz at slow_hot), and the VCAS ripple about doubles (63.0 mVpp at slow_hot). These figures come from the run that went with commit 3290199, which is not part of CI.


Findings of the extracted driver
--------------------------------

Drawing the top level put every row on the extracted netlist for the first
time. These cases came up on the way, and each was run as the entry says. The
figures come from the full ``signoff run signoff/cml_driver.toml`` of commit
4a1d597 unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 27 17 13

   * - id
     - severity
     - failing case
     - fix
     - covered by
     - state
   * - E-1
     - high
     - The bandwidth falls from 13.68 GHz on the schematic to 7.54 GHz at slow_hot and 7.81 GHz at slow_cold, under the 8 GHz row. The input followers' bases sit behind the 700 ohm stoppers with 11.6 fF of the follower array's base routing on each, and each switch base carries 41 fF in the first drawing of the top level. With the capacitance of the input followers' bases removed from the extracted netlist the ac bench at slow_hot gave 9.45 GHz, with that of the switch bases removed 8.62 GHz, and with both 12.09 GHz (runs made while the top level was drawn, not kept as tests).
     - The switch-base routes were narrowed from 1.2 um to 0.6 um and land at the foot of the switch strips, which took them to 36 fF and the bandwidth from 7.39 GHz to 7.54 GHz at slow_hot. A stopper at each follower instance's own base, which leaves the array's base routing on the 50 ohm side, is what the figures point to. It changes the template, the record and the follower array and is not built.
     - The ``bandwidth`` row at all five corners.
     - Open. The row is on the pending list with 7.54 GHz at slow_hot and 7.81 GHz at slow_cold. The other corners give 8.57 GHz (typical), 9.70 GHz (fast_cold) and 8.35 GHz (low_swing).
   * - E-2
     - medium
     - The dc bench swept up from a fifth of VCC and found no operating point for the extracted driver at typical, where the npn13G2 self-heating limiter saw NaN. From three tenths one of the 200 mismatch samples (slow_hot, sample 1) lost its operating point at nine tenths with KLU, which voided the ``swing_mismatch`` and ``offset`` rows.
     - The sweep starts at four tenths, in steps of a tenth.
     - The ``swing``, ``swing_mismatch``, ``offset`` and ``offset_systematic`` rows, where any ngspice error voids the run.
     - Closed. All 205 extracted dc runs of the spec check pass from four tenths, and so do the extracted dc runs of the halved-R_BT and cut-mirror records at the five corners (runs of the faulted records' decks, made before the fault check). Steps of two tenths lost nine of the 205 runs, and the failing sample passed from three tenths with ngspice's default solver.
   * - E-3
     - medium
     - One prbs run of the extracted driver at typical, three periods with a 1 ps step, had not finished after 14 minutes on one core with ngspice's default solver. The extracted netlist holds 249 sg13_lv MOS fingers, and loading the device models took about half of every step in a 3 ns run timed by ngspice's ``rusage``.
     - Every simulation runs with KLU (``[spice] options`` of the sign-off configuration). The prbs benches measure the second PRBS7 period and stop after it, with a 2 ps step. On the extracted driver at typical the third period gave the eye within 0.3 mV and the edges within 0.05 ps of the second, and a 1 ps step gave the edges within 0.03 ps and the ripple within 1 % of a 2 ps step.
     - The stage times that ``make test`` prints in every CI run.
     - Closed. The five prbs runs of the spec check took 8.2 minutes of processor time between them, and the 205 dc runs 16.5 minutes.
   * - E-4
     - low
     - Once extracted, VCAS carries 22.6 mVpp to 31.5 mVpp (slow_cold) of ripple on PRBS7 and VCP 10.8 mVpp to 17.2 mVpp, past the 20 mVpp that the decoupling was sized for (R6-1). VCAS has its only MIM in the bias cell, over 300 um of wire from the cascode bases.
     - None yet. A MIM from VCAS to VCC beside the output stage, where the top level has room, would have to enter the schematic as a device of the top level.
     - The ``vcas_ripple_mv`` and ``vcp_ripple_mv`` figures that the prbs bench prints in every sign-off run.
     - Open. No row of the specification reads the ripple, and the eye, edges and device voltages meet their rows at every corner. With the wire resistance that the extraction leaves out (R6-3) the VCAS ripple about doubles, to 63.0 mVpp at slow_hot in the ``make check-wire-r`` run that went with commit 3290199.
