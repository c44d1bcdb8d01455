Design review
=============

This table follows each finding of the plan's design review to the test or
run of this project that shows it. The reviewers' figures came from their own
ngspice runs on schematic decks, without layout or extraction. Most findings
concern the Nauta OTA, its sizing and its bias. The OTA is laid out and
extracted, but most of its benches and its bias are not built yet. For those,
the last column names the part that will cover the finding, and a row of
``signoff/pending`` keeps it open until then.

A finding is high where it would leave a binding row or a planted fault unmet,
and medium where it costs run time or margin.

The figures in the last column come from the study reports and the sign-off
run that each row names. Each report was written by one run, given here with
its command, date and commit.

.. list-table:: Runs behind the figures
   :header-rows: 1
   :widths: 20 30 12 10

   * - Report
     - Command
     - Date
     - Commit
   * - ``study/sizing.md``
     - ``python3 study/sizing.py --workers 3``
     - 2026-12-24
     - 990d3c1
   * - ``study/switching_point.md``
     - ``python3 study/switching_point.py --workers 3``
     - 2026-12-24
     - 96d5c38
   * - ``study/equations.md``
     - ``python3 study/equations.py``
     - 2026-12-25
     - f8790ed
   * - ``study/bias_range.md``
     - ``python3 study/bias_range.py``
     - 2026-12-24
     - fb073af
   * - ``study/cold_points.md``
     - ``python3 study/cold_points.py``
     - 2026-12-24
     - 79b71a1
   * - ``study/review_cases.md``
     - ``python3 study/review_cases.py``
     - 2026-12-24
     - b08ada0
   * - ``study/mim_capacitance.md``
     - ``python3 study/mim_capacitance.py``
     - 2026-12-24
     - b08ada0
   * - ``study/folding.md``
     - ``python3 study/folding.py``
     - 2026-12-24
     - 9590c68
   * - ``study/ota_capacitance.md``
     - ``python3 study/ota_capacitance.py``
     - 2026-12-25
     - 3b099bc
   * - ``study/xhigh_po_resistance.md``
     - ``python3 study/xhigh_po_resistance.py``
     - 2026-12-24
     - b08ada0

.. list-table:: Findings and what covers them
   :header-rows: 1
   :widths: 5 8 30 30 30

   * - ID
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run that covers it
   * - O1
     - high
     - An nfet matrix of 250 x 4/0.5 um with a 2 x 1/0.35 um pfet gave 21.6 dB of
       inverter gain and 12.0 dB for the OTA. Four and eight units in series gave
       19 and 22 dB.
     - Sizing starts from a table of inverter gain against effective length and
       series count for both devices, and the inverter gain budget is 34 dB.
     - Covered on the schematic. The sizing report ``doc/sizing.md`` gives the
       gain against unit L, series count and body bias, from
       ``python3 study/sizing.py``. The chosen inverter reads 37.12 dB, and
       ``test_gain_from_the_columns_matches_an_inverter_run`` in
       ``tests/test_sizing_study.py`` holds the sweep's gain to a run of a drawn
       inverter. The OTA's ``gain_typical`` row after extraction stays open under
       ``nauta_ota:spec:gain_typical``.
   * - O2
     - medium
     - Run time grows faster than the device count. 1,512 instances took 3.5 s an
       operating point and 35 s a sweep, and 7,536 took 54 to 85 s an operating
       point.
     - The extracted OTA holds at most 1,500 transistors, offset comes from one
       servo operating point, and the whole run is timed on the first extraction.
     - Covered for the operating point. ``signoff run signoff/nauta_ota.toml``
       at 3eb9a1e on 2026-12-25 extracted 1,220 transistors and 200 MiM units,
       1,420 devices in all, and took 7 min 49 s. Its 15 operating points took 19 s
       together, and the deck at tt, repeated by hand, takes 1.4 to 1.7 s, 0.18 s
       of it the analysis and the rest the expansion of the kit's model
       subcircuits, as ngspice's ``rusage`` gives it. The user guide's section on run time gives each
       check's time. The benches that come next are timed when they land.
   * - O3
     - high
     - The fixed-bias core read -6.1 dB at sf and 6.1 dB at ff and 85 C, so a fault
       aimed at the every-corner ``gain`` row is caught on the clean design too.
     - The locked rows ``gain_typical`` and ``phase_margin_typical`` are read at tt
       and 27 C, and the fault aims at ``gain_typical``.
     - Not covered yet. The ``oversized_inv3_inv6`` fault in
       ``signoff/nauta_ota.toml`` will. Open under
       ``nauta_ota:faults:oversized_inv3_inv6``.
   * - O4
     - high
     - Inv3 and Inv6 at 1.36 times gave 27.1 dB and 86 deg with the phase at 0.1 Hz
       at -180 deg, so the open-loop method passed a latched OTA.
     - The output polarity is fixed (Inv1 drives ``outn``), the DC gain keeps its
       sign, the phase is unwrapped from DC, and a case just inside the latch point
       is listed beside the fault.
     - Not covered yet. The ``ac`` bench with the same fault and its listed case
       will. Open under ``nauta_ota:faults:oversized_inv3_inv6``.
   * - O5
     - high
     - 276 nV/rtHz at 1.77 uS, and 711 nV/rtHz at ss and -20 C, so the noise row and
       not the ``gm`` row sets the lower edge of the Gm window.
     - The bias holds Gm between the noise edge and 8 uS, with noise reported
       against Gm and tt centred in the window.
     - Not covered yet. The corner study's table of noise against Gm will. Open
       under ``nauta_ota:spec:noise``.
   * - L1
     - high
     - An nfet of 1000/0.5 um with a pfet of 1.5/0.35 um gave 15.6 mV of offset
       sigma over 40 samples.
     - Each matrix has a gate area budget from the kit's mismatch coefficients
       (10.89 mV um for the pfet, 5.46 mV um for the nfet): at least 15 um2 of pfet
       and 5 um2 of nfet.
     - Partly covered. The sizing report ``doc/sizing.md`` holds the chosen
       inverter to both area budgets (2544 um2 of nfet, 1680 um2 of pfet) and
       estimates 0.315 mV of OTA offset sigma.
       ``test_mismatch_estimate_matches_monte_carlo`` holds the estimate to 40
       mismatch samples. Inv1 and Inv2 are drawn as ``inverter_pair``, whose
       gate centroids coincide within 5 nm (``test_centroid_pair``), so a linear
       gradient across the pair adds no offset to the random part estimated here.
       The ``offset_sigma`` row at 40 samples will cover the OTA. Open under
       ``nauta_ota:spec:offset_sigma``.
   * - L2
     - high
     - Oversizing Inv3 and Inv6 by 1.03 to 1.15 raised the gain to 24.9 to 34.8 dB,
       and the phase margin stayed at 88 deg or more, so the fault as first written
       was not caught.
     - The patch doubles the columns of Inv3 and Inv6, the bench fails a gain of the
       wrong sign, and the fault names the one row ``gain_typical``.
     - Not covered yet. The ``oversized_inv3_inv6`` fault will. Open under
       ``nauta_ota:faults:oversized_inv3_inv6``.
   * - L3
     - high
     - An analog configuration with no binding row measured by a bench gave
       ``ERROR spec``.
     - The locked row ``switching_point`` holds the matched inverter within 5 mV
       of VDD/2 at tt and 27 C, read by the ``vsp`` testbench.
     - Covered. ``signoff run signoff/primitives.toml`` meets the
       ``switching_point`` row after extraction on every landing.
   * - L4
     - medium
     - An operating point with a search of +-30 mV took 11.7 s at 1,512 devices,
       and a sample with 35 mV of offset falls outside the window.
     - The ``offset`` bench runs one operating point with a high-gain servo for
       each sample.
     - Not covered yet. The sign-off run at 3eb9a1e shows that one operating
       point of the extracted OTA at 1,420 devices takes 1.4 to 1.7 s at tt, so
       40 servo samples cost about 70 s at each point. The ``offset`` bench itself
       comes next. Open under ``nauta_ota:spec:offset_sigma``.
   * - L5
     - high
     - Full forward well bias raised the current 51, 8.4 and 4.2 times at ss and
       -20 C, tt, and ff and 85 C, while about 280 to 1 must be corrected.
     - The range budget is computed and simulated on a replica inverter first, and
       column switching with an automatic coarse loop is one of the recorded
       attempts.
     - Partly covered on the schematic. ``python3 study/bias_range.py`` writes
       ``study/bias_range.md``, which searches the replica's wells at each of the
       15 points in three ranges and runs the OTA at the wells found. Forward bias
       up to 0.45 V restores the current at 3 points, and reverse bias from pumped
       rails at 7. ``tests/test_bias_range.py`` reruns two points and holds them
       to the report's figures. ``study/cold_points.md`` estimates column
       switching. The six points that its junction-limited range leaves open need
       2 to 16 times a matrix's columns, and at sf at -20 C no multiple up to 32
       keeps the pfet's junctions under 10% of the target. Open under
       ``nauta_ota:spec:gm``.
   * - B1
     - medium
     - One operating point took 1.45 s at 672 devices, 13.8 s at 2,400 and over
       100 s and 2.9 GB at 7,008.
     - As O2, with each bench run on the extracted OTA held to 4 s at tt.
     - Covered for the ``op`` bench, the only bench yet. In the sign-off run at
       3eb9a1e, one operating point of the extracted OTA at tt takes 1.4 to 1.7 s
       and 500 MB with ngspice's HSPICE compatibility mode, which ``signoff``
       sets, in three repeats of its deck by hand. Without it the same deck
       takes 21 s. The other benches are held to 4 s
       when they land, under their own rows of ``signoff/pending``.
   * - B2
     - high
     - Four 2 um units in series gave 32.2 dB and 2.35 uS, but needed 5,900 um of
       nfet width and put 430 pF on each output.
     - The sizing budgets ask for a unity-gain frequency of at least 10 kHz and a
       feedthrough zero of at least 100 kHz, report the node capacitance, and allow
       a forward-biased p-well in deep n-well to raise the nfet's current density.
     - Covered on the schematic. The sizing report ``doc/sizing.md`` gives each
       sweep point's gate and drain capacitance and unity-gain frequency. The
       chosen inverter, with both wells forward-biased by 0.2 V, puts 26.1 pF on
       each output and reaches 13.18 kHz, and the six-inverter OTA run reads
       13.23 kHz. ``test_capacitance_per_um_matches_the_charge_of_a_step`` holds
       the capacitance per um to a transient charge. The 10 pF load is the
       ``mim_load`` array, whose extracted netlist reads 10.53 pF against 10.03 pF
       from the kit's model (``study/mim_capacitance.md``), and
       ``tests/test_mim_capacitance.py`` holds that ratio between 1.0 and 1.08. The extracted OTA stays
       open under ``nauta_ota:spec:gain_typical``.
   * - B3
     - high
     - A large core read 312 nV/rtHz at 10 kHz against a 170 nV/rtHz floor, from
       gate-drain feedthrough above unity gain.
     - As B2.
     - Not covered yet. The corner study's table of noise against Gm will. Open
       under ``nauta_ota:spec:noise``.
   * - B4
     - high
     - Well bias gave 11 and 10 times, supply tuning can only weaken the core, and
       tt alone spreads 420 to 1 from -20 to 85 C.
     - As L5. The tt rows at 85 C are among the corner rows expected to fail until
       the study closes.
     - Partly covered on the schematic, as L5. With the sizing's wells the
       replica's current spreads 3199 to 1 over the 15 points and 157 to 1 at tt
       from -20 to 85 C, in the run that ``study/bias_range.md`` names. Open under
       ``nauta_ota:spec:gm``.
   * - B5
     - medium
     - 170 nV/rtHz at 1.56 uS needs Gm of at least 0.72 uS at 27 C and 0.86 uS at
       85 C, while a smaller core needs about 2.2 uS.
     - As O5. Both measured edges are kept, since they came from different sizings.
     - Not covered yet. The corner study's table of noise against Gm, on the
       project's own sizing, will. Open under ``nauta_ota:spec:noise``.
   * - S1
     - high
     - A stored column code, a stuck reference or an oscillating servo each have a
       normal operating point, so every row can pass with the wrong Gm.
     - Every bias loop gets a start-up transient from vdd = 0 at all 15 points,
       which must settle without hunting at the code and bias the other benches
       use.
     - Not covered yet, since no bias exists. Listed in the reason of
       ``nauta_ota:spec:gm``.
   * - S2
     - high
     - A pfet of 15 um2 and an nfet of 5 um2 give about 5.5% of Gm sigma per
       inverter against a 6.3% latch margin at 24 dB, so about one sample in eight
       latches while the offset sigma reads 4.6 mV.
     - Each offset sample repeats its operating point with the servo's output
       target moved by a few mV and fails when the input moves the wrong way. The
       matrix areas are sized for the latch margin too.
     - Not covered yet, since the offset bench does not exist. Listed in the
       reason of ``nauta_ota:spec:offset_sigma``.
   * - S3
     - high
     - A lone 4/0.5 um nfet_01v8_lvt carries 724 pA at ff and 85 C with three
       thermal voltages across it, about seven times its PTAT target.
     - The reference enters the range budget of the corner study's first step at
       both extremes, sharing the replica's well bias and column selection, with a
       defined power-up setting.
     - Partly covered. ``study/review_cases.py`` simulates the lone device at both
       extremes and writes ``study/review_cases.md``. The range budget in
       ``study/bias_range.md`` runs a beta multiplier with a ``res_xhigh_po``
       resistor on the replica's wells at all 15 points, with its power-up from
       0 V. No well range follows it at every point, and the pumped range follows
       it at 8. Listed in the reason of ``nauta_ota:spec:gm``.
   * - T1
     - high
     - The OTA's cells are single rows. ``matched_inverter`` is 689 by 26 um and
       ``inverter_pair`` 1,487 by 28 um, so the matched units spread over 1.5 mm.
     - Matrices are folded into rows, the pair is common-centroid in x and y, and
       each cell and the block have an aspect ratio of at most 2 to 1.
     - Covered for the cells. ``matched_inverter`` folds into 10 nfet and 6
       pfet rows, 93.80 by 107.74 um, and ``inverter_pair`` into 11 and 7 rows
       in two dimensions, 162.40 by 154.25 um, as the user guide gives them with
       their runs. ``tests/test_primitives.py::test_ota_cells_fold_near_square``
       holds both to 2 to 1 and to 1.3 times the area of one row, and
       ``tests/test_geometry.py::test_folded_rows`` counts the rows, columns and
       dummies of every folded cell on its GDS. The run of ``signoff run
       signoff/primitives.toml`` at 74485a1 passes every cell, the folded ones
       among them, in drc, lvs and pex, and the switching point still holds at
       -0.139 mV. The OTA laid out whole from these cells measures 354.16 by
       312.49 um, an aspect ratio of 1.13, which
       ``tests/test_ota_layout.py::test_block_is_near_square`` holds to 2 to 1.
   * - T2
     - high
     - The centroid check runs on no configured cell. One nfet column of each
       inverter trading trunks in a pair splits the centroids by 885 nm, and drc,
       lvs and the layout check pass it.
     - The centroid check runs on every configured pair.
     - Covered. ``make check-layout`` runs ``python3 -m ilistack.centroid`` on
       every configured pair in x and y, and the planted fault
       ``swapped_pair_units`` of ``signoff/primitives.toml`` trades the first
       groups of Inv1 and Inv2 in a pair's bottom nfet row. The run of ``signoff
       run signoff/primitives.toml`` on 2026-12-24 at 74485a1 catches it, with
       the other three faults, and ends in SIGNOFF PASS.
       ``tests/test_geometry.py::test_swapped_pair_units_fail_the_centroid_check``
       applies the same patch to a copy and finds each configured pair's
       centroids apart in x by the hand figure, within 1 nm.
       ``tests/test_geometry.py::test_centroid_pair`` checks every pair built
       from the code.
   * - T3
     - medium
     - A lone ring's lvs row is called a tool fault, while ``signoff`` refuses a
       cell with no device as it documents, and a ring around a one-unit device
       passes.
     - Ring variants are signed off around a device and the ``tool:`` row is
       dropped.
     - Covered. ``ring_p_10x5``, ``ring_n_20x4_w1`` and ``ring_n_smallest`` each
       hold one unit transistor, and the run of ``signoff run
       signoff/primitives.toml`` on 2026-12-24 at ba35d12 passes them in drc, lvs
       and pex and ends in SIGNOFF PASS. ``tests/test_guard_ring.py`` reads each
       built ring, its unit and its body label ``b``. The ``tool:`` row is
       dropped.
   * - T4
     - high
     - Fixed wells do not hold the corners. With the wells at the sizing's
       voltages, Gm leaves 0.5 to 8 uS at the cold slow points and the hot
       points, and the gain falls when hot even at the right current.
     - The range budget measures three well ranges, longer units and
       output-conductance cancellation by bias before a loop is drawn.
     - Partly covered on the schematic. ``study/bias_range.md`` gives the OTA's
       rows at the sizing's wells and at each range's wells. The sizing's wells
       meet all five every-point rows at 1 of 15 points, the rails range at 6,
       the forward range at 8 and the pumped range at 9, and no range meets them
       at ss or sf at -20 C. ``study/cold_points.md`` limits each well's forward
       bias by its junctions' current and searches again with the pumped rails.
       That range restores the current at 9 points and meets all five rows at 12.
       A longer unit is not needed, and a forward offset of 0.5 mV on the wells of
       Inv3 and Inv6 holds the gain margin. Open under ``nauta_ota:spec:gm`` and
       ``nauta_ota:spec:gain``.
   * - U1
     - high
     - Layout work was fixed to today's inverter, while the range budget may
       change the unit or split the wells.
     - The order is range budget, repairs, folding and OTA layout, each built from
       the inverter and wells that the range budget leaves.
     - Followed in the order of the open issues. The range budget and the study
       of the cold points change no unit and no inverter cell. The cold points'
       study gives Inv3 and Inv6 a well pair of their own, 0.5 mV forward of the
       others', which the OTA's schematic and layout take as ports.
   * - U2
     - high
     - A longer unit alone cannot buy the hot gain. At 2.99 uS, 10 kHz allows
       about 37.5 pF of devices on each output, so L can reach about 4.8 um and
       buys about 1 dB.
     - A longer unit counts only within the 10 kHz and 1,500-device budgets, and
       the L where each binds is reported.
     - Covered on the schematic OTA of extracted inverters. With the current
       restored, ``study/cold_points.md`` finds the hot points at 25.9 to
       26.3 dB, and the worst of 40 mismatch samples under 25 dB only at sf at
       85 C and sf at -20 C, worst 24.89 dB. A forward offset of 0.5 mV on the
       wells of Inv3 and Inv6 lifts every point's worst sample to at least
       25.34 dB, so no longer unit is needed and the unity-gain frequency at tt
       stays 13.19 kHz. Open under ``nauta_ota:spec:gain`` until the OTA is built.
   * - U3
     - high
     - Output-conductance cancellation sized when hot latches when cold, since
       the same well offset in volts cancels more at -20 C.
     - The margin to the latch point is given at all 15 points over 40 mismatch
       samples, and the study says whether the offset must track temperature.
     - Covered on the schematic OTA of extracted inverters.
       ``study/cold_points.md`` gives the margin at all 15 points over 40 samples
       with Inv3's and Inv6's wells at 0, 0.5, 1 and 2 mV forward. No sample
       latches. The least margin is 3.14% at fs at -20 C without an offset and
       2.64% there at 0.5 mV, and the same offset in volts cancels more when cold,
       down to 1.01% at ss at -20 C at 2 mV. The OTA's own offset bench is still
       to come. The README's port table gives users the tolerance of that
       offset, and ``doc/sizing.md`` says that the margin holds at the study's
       wells, not at the sizing's fixed ones. Open under
       ``nauta_ota:spec:offset_sigma``.
   * - U4
     - high
     - The pumped-rail range was too narrow and its extremes assumed. The pfet's
       threshold moves 0.15 V between the skewed sections against 0.027 V for
       the nfet.
     - The n-well is searched to 1.2 V, the stopping bound and needed voltage are
       reported, and the extreme points are read from the table.
     - Covered on the schematic. ``study/bias_range.md`` searches ``vnw`` to 1.2 V
       and ``vpw`` down to -0.3 V, reports each bound that stops a search with the
       voltage it would need, and reads the extreme points sf at -20 C and fs at
       85 C from its table. ``tests/test_bias_range.py`` checks the search just
       past a bound and the extrapolation by hand.
   * - U5
     - medium
     - Switched columns may break the device budget, since 1,080 transistors and
       the folding's dummies leave about 300 for segments and switches.
     - Segments are counted within 1,500 devices, and the unity-gain frequency is
       given with the drain capacitance of the segments that are off.
     - Covered on the schematic. ``study/cold_points.md`` counts binary segments
       and their switches within 1,500 devices. One segment of at most 69 pfet
       columns fits in each inverter, and with it off the unity-gain frequency at
       tt falls from 13.19 to 10.68 kHz. Four open points would close with
       segments of 1,506 to 7,404 devices in all, fs at 27 C needs none, and sf at
       -20 C stays open at 32 times the pfet's columns. Open under
       ``nauta_ota:spec:gm``.
   * - V1
     - high
     - Placeholder rows keep the pending list from ever being empty. The
       wildcard rows for misses and crossings stand with nothing failing under
       them, and the rows of the OTA's layout faults say their patches are not
       written while the patches guard the primitives.
     - The placeholders are dropped, each miss has its own row, and the stale
       reasons are restated.
     - Covered. ``signoff/pending`` holds no placeholder, and
       ``tests/test_project.py::test_pending_list_holds_no_placeholder`` refuses a
       wildcard or a bare miss key. Each failing test case narrows a locked row,
       since the lock takes no row of a new name, as the user guide's section on
       the pending list says. ``signoff`` refuses a row of the OTA under which
       nothing fails, so the review's open cases of the bias and the offset
       bench stand in the reasons of ``nauta_ota:spec:gm`` and
       ``nauta_ota:spec:offset_sigma``, which say what exists and what does not.
       The OTA's layout faults are caught on the OTA itself and have no row.
   * - V2
     - high
     - Short forms and reports check less than they print. With two arguments of
       ``followable`` swapped in ``restore``, the reference's verdict flips at tt
       and 27 C while the short form compares only wells, current and Gm. A
       switching-point report that reads 100.0% for a 5.9% spread passes, and the
       short form can use 39 of its 40 samples unseen.
     - Short forms compare every figure they rerun, every generated report
       renders again from its JSON, and sample counts are asserted.
     - Covered. ``tests/test_bias_range.py::test_short_form_reproduces_the_committed_figures``
       compares every figure that the short form reruns, the span, the centring
       and the reference's ``followed`` and ``outside`` included, and
       ``test_short_form_catches_swapped_followable_arguments`` runs the swapped
       ``restore`` on a copy and fails it. ``study/switching_point.py
       --report-only`` writes the report from its JSON, and
       ``tests/test_switching_point.py`` holds the committed report to that
       rendering, asserts the short form's 40 samples against the user guide, and
       gives ``mean_sigma`` two samples and one. The edge cases of
       ``extrapolate``, ``solve_well`` and ``phase_margin`` are in
       ``tests/test_bias_range.py``. ``extrapolate`` returned no voltage where
       the fit met the target exactly at its bound, and now returns the bound.
       No committed figure moved.
   * - V3
     - medium
     - Bad inputs fail late or not at all. A width of ``"2u"`` raises a
       ``TypeError`` inside the grid conversion, NaN gives "cannot convert float
       NaN to integer", and two cells of one name in one build overwrite each
       other.
     - A ``ValueError`` naming the cell and the parameter, at construction.
     - Covered. ``ilistack.geometry.to_nm`` refuses a value that is not a finite
       number with the cell's name and the parameter, and ``build_cells`` refuses
       two cells of one name before any file is written.
       ``tests/test_primitives.py::test_bad_input_names_the_cell_and_parameter``
       tries a string, NaN, infinity and zero counts on each primitive, and
       ``test_two_cells_of_one_name_stop_the_build`` the doubled name.
   * - V4
     - medium
     - Documents run ahead of or behind their runs. The review table called the
       centroid check uncovered while a test runs it on every configured pair,
       the user guide said every landing signs off while ``primitives`` ended
       OPEN, and the sizing report gave 159 and 160 transistors and one figure
       with no run.
     - Each statement is matched to its run or test.
     - Covered. T2 names ``tests/test_geometry.py::test_centroid_pair``. The user
       guide names the sign-off run that ended in SIGNOFF PASS, keeps your own
       configuration out of ``build/``, drops run times that no record holds, and
       lists ``python3 -m ilistack.check_layout FILE`` and ``python3 -m
       ilistack.centroid FILE``. ``doc/sizing.md`` takes 160 transistors and the
       rounding figures from the sizing run at 990d3c1, and the table of runs
       above is held to each report by
       ``tests/test_design_review.py::test_runs_table_matches_each_report``.
   * - V5
     - medium
     - Studies import each other. The equation study imported the sizing study
       and the range budget the resistor study, so a change to one study's script
       moved another's figures.
     - What they share moves into ``ilistack``.
     - Covered. The shared code lives in ``ilistack.bias``, ``ilistack.wells``,
       ``ilistack.xhigh_po`` and ``ilistack.record``, and
       ``tests/test_project.py::test_no_study_imports_another`` reads every study
       script's imports. The equation study's run at 655de64, after the move,
       gives every figure of its run at 4113c43. The short forms in
       ``tests/test_bias_range.py`` and ``tests/test_cold_points.py`` hold the
       range budget's and the cold points' reruns to their committed figures.
       The three studies ran again on the folded inverter, as the table of runs
       gives.
   * - W1
     - high
     - In ``.op`` a clocked pump inside the block sits at its balanced point and
       pumps nothing, so at fs and 85 C the benches would read the rails range's
       50.6 uS, -3.7 dB and 1,399 nW instead of the pumped range's 2.72 uS,
       26.2 dB and 99.8 nW.
     - The generator is a block of its own with transient benches. The OTA's
       benches drive its well ports at the generator's settled outputs, and both
       powers count in the ``power`` rows.
     - Not covered yet. The generator's issue will. ``study/cold_points.md``
       gives each point's wells within the junction limit and the pumped rails,
       and counts the well sources and the well diodes in the OTA's power, which
       meets the ``power`` row at all 15 points, worst 110.0 nW at sf at 85 C.
       Open under ``nauta_ota:spec:power``.
   * - W2
     - high
     - Inverter amplifiers at 0.3 V cannot drive a well outside the rails, where
       the wells lie at 14 of 15 points and reach 1.19 V.
     - The pumps are the actuators, their clocks gated or starved by 0.3 V
       comparators of replica against reference.
     - Proposed in ``study/cold_points.md`` with a device allowance of 190 of 300
       and an estimated 10.8 nW at tt and 27 C against the 14.8 nW that 15% of the
       OTA's power allows. Only the reference's share is simulated. Open under
       ``nauta_ota:spec:gm``, which no fixed wells meet at every point.
   * - W3
     - high
     - A reference on the replica's wells follows the wells. At sf and -20 C,
       the forward range's wells raise the replica 3.3 times and the reference
       3.4 times over the rails range's, so the loop has no net gain there.
     - The loop's net gain for each well is reported at every point, and the
       reference gets wells of its own where it falls under half the replica's.
     - Covered on the schematic. ``study/cold_points.md`` gives the slope of
       ln(I) with each well for the replica and the reference at every point.
       At the junction-limited range's wells, the net gain is 0.94 to 1.77 times
       the replica's own on vpw and 0.66 to 0.96 times on vnw, least at sf at
       -20 C, so the reference keeps at least half the loop's gain on the
       replica's wells.
   * - W4
     - high
     - Folded inverters, replica and reference leave about 70 devices for the
       rest of the bias, and off segments take the unity-gain frequency at tt
       from 13.2 to about 7.4 kHz.
     - The generator has its own allowance of 300 devices with a scaled replica.
       Segments are counted within the OTA's 1,500, and the cold skewed points
       enter the record of attempts.
     - Covered on the schematic. ``study/cold_points.md`` gives the generator
       190 devices with a replica at an eighth of the columns. It counts the
       segments as under U5 and enters each open point in its record of attempts
       with its figures. Open under ``nauta_ota:spec:gm`` and
       ``nauta_ota:spec:noise``.
   * - W5
     - high
     - The forward limit exists only in the study. A loop whose target lies out
       of reach drives its well to the rail, and at fs and -20 C 0.60 V would
       draw about 2.8 uA from the p-well alone.
     - Each well driver is clamped at its temperature's forward limit, and the
       start-up bench at -20 C shows the wells stop there.
     - Partly covered on the schematic. ``study/cold_points.md`` sets the limit
       where a well's junctions carry 10% of the target, 0.4394, 0.2927 and
       0.1167 V on the p-well and 0.5375, 0.3969 and 0.2187 V on the n-well at
       -20, 27 and 85 C, and ``tests/test_cold_points.py`` refuses a well just
       past it. The clamp and its start-up bench come with the generator. Open
       under ``nauta_ota:spec:gm``.
