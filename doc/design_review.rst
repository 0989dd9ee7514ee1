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

Only a few parts are built so far. The output stage cell ``driver_output`` (a
cascoded npn13G2 switching pair with rppd back-termination loads and an
sg13_lv_nmos tail mirror) is rendered as a netlist and drawn as a layout from
the design record ``designs/cml_driver.json``, and CI runs signoff's drc, lvs
and pex on it. The record is not generated yet. Its values come from the budget until the
sizer exists. ``make`` renders netlists and layouts from the record and runs no loop.
The hand check ``tests/test_output_stage_dc.py`` simulates the stage's DC levels
at typical. The fault entries "output shorted to VCC" (must fail lvs) and "metal
spacing cut" (must fail drc) are built. The sizer, characterisation, the loop,
the predriver, the whole driver, its top-level benches and rows, the layout
check, the router, the views, the datasheet, the slicer and the two faults that
patch the record are not built yet.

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
     - Not built yet.
   * - DR-2
     - high
     - The closed loop ran inside the build. With R_BT halved it raised I_MOD from 14 to 18.7 mA and restored 0.93 Vppd at a supply current of 28.3 mA, so the fault went unseen. A cut mirror ratio was undone the same way. A patch to the netlist template alone failed LVS instead of the swing row.
     - The loop writes the committed design record ``designs/<design>.json``. ``make`` renders the netlist and the layout from the record and never runs the loop. Both faults patch the record.
     - The fault entries for the halved load (spec:swing) and the cut mirror ratio (spec:swing and spec:eye). A test that ``make`` runs no loop pass.
     - ``make`` renders from the record and runs no loop, since none exists. Both fault entries and the test are not built yet.
   * - DR-3
     - high
     - The netlist was written before the loop ran. When the loop moved the tail ratio from 140 to 152, a layout from the corrected sizing differed from the netlist by 9 % in LVS. A layout from the first sizing lost the correction and gave 0.78 Vppd at slow_cold.
     - The record is the last thing the loop writes, and the netlist, the layout and the views are all rendered from it.
     - signoff's lvs on the driver. A test that runs ``resize`` into ``build/`` and gets the committed record back.
     - lvs runs in CI on ``driver_output``, whose netlist and layout come from the same record. lvs on the whole driver and the ``resize`` test are not built yet.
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
     - ``driver_output`` draws its loads as A B over B A, with a dummy at each row end and a ptap1 guard ring. The router, the layout check and the placer test are not built yet.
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
     - The record holds 13.1 mA. The hand check compares the DC levels at typical with 2.5 V - I x 66.7 ohm and 2.5 V - I x 33.3 ohm, but covers neither tolerance end. The sizer test and the swing row are not built yet.
   * - DR-8
     - medium
     - At slow_cold the tail node sat at 0.16 V in DC and 0.03 V at the data crossings. The 140:1 mirror lost 11 % of its current there (11.7 mA at 0.17 V against 13.2 mA at 0.3 V).
     - The cascoded predriver makes room for the 0.25 V common-mode drop, which gives a tail VDS of 0.28 V (slow_cold) to 0.42 V. The sizer holds the tail VDS as a headroom term at slow_cold.
     - The sizer's headroom report at slow_cold. The swing and supply-current rows at slow_cold.
     - Not built yet.
   * - DR-9
     - low
     - The series resistor under the predriver tail protected nothing, because that node sits near 0.6 V. A 147 ohm unit left 0.16 V across the NMOS and pulled the predriver current under 3 mA.
     - The resistor is removed. Series resistors remain under the follower sinks, whose emitters sit between 1.0 and 1.5 V.
     - The ``mos_voltage`` row at every corner.
     - Not built yet.
   * - DR-10
     - low
     - The kit spreads the emitter area of every npn13G2 instance by 10 %, whatever its Nx. A pair of single instances had a VBE-difference sigma of 4.3 mV at Nx 1 and at Nx 4, so the slicer's 10 mV 3-sigma row fails before the ladder and latch add to it.
     - The sizer splits each matched HBT pair into parallel instances placed in common centroid. Four instances a side at 1 mA each gave 3.4 mV. Note that three times 3.4 mV is still 10.2 mV, so four instances alone do not meet the row.
     - The slicer's threshold-offset row with 40 samples. A sizer test of the instance count.
     - Not built yet.
   * - DR-11
     - low
     - At the same bias fT was 0.42 THz from the unity crossing of h21 and 0.35 THz from extrapolation at 20 GHz.
     - fT is extrapolated from the -20 dB per decade region, and the crossing is printed beside it.
     - A characterisation test that compares one point with gm / (2 pi (Cbe + Cbc)) at the same operating point.
     - Not built yet.
   * - DR-12
     - low
     - The predriver's output at zero input clips near 0.45 V in most samples, because the chain's DC gain is about 50. It is therefore no input-referred offset.
     - The input-referred offset is the input that zeroes the differential output, found by a DC search.
     - A unit test of that search on a linear case with a known answer.
     - Not built yet.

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
     - Fixed in the output stage and met after extraction. The follower sinks are not built yet.
   * - R2-2
     - high
     - In an A B over B A grid each net has units on both sides of the axis, so it must cross the axis. Its exact mirror image crosses at the same height on the same layer, which shorts OUTP to OUTN.
     - Pads, legs and Metal4 stems are mirror images, and the two nets cross the axis on Metal3 tracks at two heights, OUTP above OUTN. Each net reaches its track with one leg from above and one from below, so the two legs of either net add up to the same length, and both nets have the same vias on each layer. This holds by construction and has not been measured, because the layout check is not built yet.
     - signoff's lvs on ``driver_output``. The route-match item of the layout check.
     - Fixed in the output stage's load array, and lvs is clean. The layout check and a general router are not built yet.
   * - R2-3
     - medium
     - With R_BT 10 % low, 13.1 mA leaves only 5 % for I_MOD to fall before the swing misses 0.8 V, and the tail mirror's random error comes mostly from the small reference device. Swing was judged without mismatch, and offset, where the tail error cancels, with it.
     - The stage's swing is measured on 40 mismatch samples at every corner and its lower 3-sigma value is held to 0.8 V. With the 6 x 1 um reference the worst case is 0.815 V at low_swing after extraction, with a sigma of about 6 mV, 0.8 % to 1.0 % of it from the MOS mismatch. A 12 x 2 um reference would halve that sigma (a schematic study), at four times the mirror area.
     - The row ``stage_swing``, 40 samples at all five corners on the extracted stage.
     - Met at the output stage. The whole driver's swing row with mismatch and the sizer's mismatch-aware I_MOD window are not built yet.
