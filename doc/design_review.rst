Doolga design review
====================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they could
show. A second reading of the plan and the specification added cases 7 to 9,
a reading of the first landed circuit and of the amended plan added
cases 10 to 16, and a reading of the model, the logic, the drawn fine array
and the plan for the drawn coarse array added cases 17 to 33.
Each row gives the failing case, its severity, the fix and the test or run that
covers it. Where no test covers a case yet, the row says so and the item stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 26 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The fine array had no VCMI pin and the coarse stage no summing-node
       pins, so the fine summing nodes could only be reset to VCM (0.54 V at
       ss_cold). The PMOS input pair would then need 1.17 V at its source on
       a 1.08 V supply, and the fine stage gives no gain.
     - major
     - VCMI on both stages, SP and SN on both stages, RST_N on the macro
       (cleared by the macro's control logic). The port table of every block
       was checked against ``doolga_core``.
     - ``function`` and ``function_typical`` rows (whole circuit, ss_cold in
       CI). The ``stability`` bench prints each op-amp's tail headroom.
   * - 2
     - The gain word races the clock phases. A word loaded at a CLK edge
       reaches the switches while the old phase is still closed, and at
       191 to 192 all six Cx bits leave the opposite output during the fine
       hold (up to 0.9 dB error at the next stage's sample).
     - major
     - Each stage takes its part of the word through a latch that is
       transparent only in its own sampling phase (G[7:6] in p1, G[5:0] in
       p2).
     - ``code_change`` project row at every corner (figure ``code_err_db``
       of the model bench's whole-circuit run).
   * - 3
     - With CLK running in power-down, about 20 flops of the control logic
       draw 1.1 to 1.4 uA at ff_hot, so the macro reaches 2.2 to 2.4 uA
       against 2 uA. d_cosim draws no supply current, so a bench built on it
       would pass.
     - major
     - The logic gates its registers' clock with sg13g2_lgcp_1 while pd_core
       is high. The pd and power benches run the routed logic as kit cells.
     - ``pd_current`` and ``power`` rows, whose decks run the routed logic
       as kit cells around the core. At ff_hot the macro draws 1.47 uA in
       power-down, 1.21 uA of it from VDDD (``signoff sim
       signoff/doolga.toml pd --corner ff_hot``, extracted array).
   * - 4
     - PD clamps the current-source gates and the bias reference, so the
       CMFB capacitors start about 0.45 V wrong after power-down. The
       outputs clip and the CMFB needs 5 to 9 us to recover, against 5 us.
     - major
     - PRE input: for four periods after release the op-amp outputs are
       tied to VCM and every CMFB capacitor sits across its refresh-phase
       nodes. In power-down the outputs float (case 10), so that no path
       runs from VCM through the off output stages.
     - ``wakeup`` row at every corner, started from the power-down state,
       and the ``wakeup_rails`` project row at ss_cold, with both op-amps'
       outputs held at VSS and at VDDA until PD is released.
   * - 5
     - A positive-feedback capacitor loads the output by Cx(1+beta), not
       Cx(1-beta). At code 255 and ss_hot the fine load is 2.5 pF, not
       1.8 pF, so tau is 21 ns against 20 ns.
     - minor
     - Loads budgeted as CL + Cneg(1-beta) + Cpos(1+beta) + CMFB at wcs.
       Fine op-amp gm1 at least 0.30 mS.
     - ``settling`` row at every corner.
   * - 6
     - The bench table, the planted faults and the core's extraction sum to
       about 190 CPU minutes, over the 30-minute aim on 8 cores.
     - minor
     - Whole-circuit decks simulate only the periods that their measure
       needs. CI prints each bench's minutes.
     - The CI log of every landing.
   * - 7
     - The word at a CLK rising edge changes g_core about 0.5 ns later,
       before p2 falls. A G[5:0] latch transparent in p2 alone therefore
       takes the next word after the array has sampled with the old one,
       and 191 followed by 192 gives 14.5 dB where 17.96 dB is due.
     - major
     - G[5:0] pass a latch transparent in p1 and then one transparent in
       p2, so the non-overlap guarantees the hold time.
     - ``code_change`` project row, with the word 0.2 ns after each CLK
       rising edge at every corner. The control logic registers the word
       at the rising edge, so the core never sees a later word, and the
       ``function`` row runs the routed logic's own timing.
   * - 8
     - With a stretched clock the coarse output has settled long before p1,
       so timing OUTP/OUTN alone hides a slow coarse stage. A coarse tau of
       35 ns leaves 0.25% error at 2 MS/s and every row still passes.
     - major
     - The settling bench also times the coarse output from the CLK falling
       edge that starts its hold, loaded by the fine array, against the same
       error referred through the fine gain, and reports the longer time.
     - ``settling`` row (``t_coarse_ns`` and ``t_fine_ns`` are printed).
   * - 9
     - Both op-amps are compensated by their load, which they lose in their
       own sampling phase. A common-mode loop with 68 degrees when loaded can
       fall to about 35 degrees unloaded, and a bench at the largest
       feedback factor alone would pass.
     - major
     - The common-mode loop of each op-amp is measured in both phases with
       that phase's switch states and load, and the lower margin is
       reported.
     - ``stability_cm_coarse`` and ``stability_cm_fine`` rows (both phases
       are printed).
   * - 10
     - The power-down figure left out the VCM pin. With PD and PRE high at
       ff_hot, 0.92 uA ran from VCM through the output preset switches and
       down through the off output stages, so the macro drew 2.18 uA
       (VDDA 0.38, VDDD 0.88, VCM 0.92) before any logic. A clamped
       sg13_lv_nmos still leaks about 2.3 nA per um at ff_hot.
     - major
     - The preset ties the outputs to VCM only while PD is low, and the
       boosted cascode gates are clamped off in power-down, so every path
       has two off devices in series. The pd bench takes the VCM current
       at the macro's own pin, apart from the bench's load, at codes 0
       and 255.
     - ``pd_current`` row at every corner, which prints each pin's share.
   * - 11
     - The noise estimate was 114 uV at ff_hot against 120 uV. The coarse
       op-amp in its hold phase gave most of it, because its folding sinks
       ran at gm/ID 23 and added more noise than the input pair.
     - minor
     - Sinks and PMOS sources biased deeper in strong inversion with
       longer channels. Target at most 100 uV at every corner.
     - ``noise`` row (the coarse and fine hold terms are printed).
   * - 12
     - Settling took 230 ns of 240 at ss_cold, set by the coarse stage. The
       beta-multiplier current and the input gm fall at ss, mostly through
       the rppd that sets the current (the same corner with bcs passives
       gives 163 ns), and the drawn array adds wiring on top.
     - major
     - At most 205 ns on the schematic at every corner before drawing,
       then the row is met with the extracted array.
     - ``settling`` row on the extracted array; the crossing record
       (``make crossings``).
   * - 13
     - The fine array was an 837-line generated netlist, while every other
       block is hand-written.
     - minor
     - The array is hand-written from a unit subcircuit and binary groups
       of two smaller groups. Latches, selects and gate drivers moved to
       ``fine_control``, so the drawn cell holds the array and its
       switches only.
     - LVS of the drawn array against ``circuit/fine_array.spice``.
   * - 14
     - With the array drawn, every whole-circuit row simulates the netlist
       extracted from the GDS, so a planted slip that patches only the
       schematic would change nothing that is simulated.
     - major
     - A slip inside the drawn cell patches the layout script and the
       schematic together, so that LVS still matches and the extracted
       netlist carries it.
     - The faults check of every CI run (the function fault and the layout
       fault).
   * - 15
     - A model fault with one unit missing from bit 5 on one side moves
       the worst DNL to only about 0.62 LSB, inside 0.75, so only a lucky
       mismatch draw would catch it.
     - major
     - The fault moves one unit of bit 5 to Ca on both sides, in the
       layout script and the schematic, as a slip in the shared 32-unit
       group would. The model then gives -0.96 LSB at 31 to 32 and
       +1.55 LSB at 63 to 64 at tt, and the fault is aimed at the one-run
       ``dnl_typical`` row.
     - The faults check of every CI run (``dnl_typical``).
   * - 16
     - The bench table, the function fault, three extractions of the
       array, the dnl fault and the routed logic reach about 210 CPU
       minutes, more than a 2-core machine can finish within CI's 120
       minutes.
     - major
     - Fewer and shorter whole-circuit runs: both word delays of
       ``code_change`` in one run, a coarser maximum step where no edge is
       timed, and the function fault aimed at the typical-corner row.
       At most 130 CPU minutes with the drawn array and 160 with the
       model and logic.
     - The bench-minutes table that every CI run prints, with 8-core and
       2-core figures in the README. With the model, the DNL and the routed
       logic it read 181.0 CPU minutes in 32 minutes, over the 160 and 30
       aimed at, with three recorded attempts; the bound of row 27 replaced
       this one.
   * - 17
     - The wake-up measure took the last sample, 0.75 us after the 5 us limit,
       as the final value. A 0.5% tail with a 5 us time constant reads 0.091%
       at 4.75 us and 0.043% at 5.25 us against it, so the row passed at
       4.75 us while the output was 0.5% off.
     - major
     - The last sample counts as the final value only where the last two
       samples agree within a tenth of the band. Otherwise the measure fails.
     - ``test_wake_time_rejects_a_slow_tail`` and the other wake-up tests in
       ``tests/test_measure.py`` (0.05% and 0.2% cases); ``wakeup`` row.
   * - 18
     - READY rose 4.5 us after the PD pin while the output reached 0.1% at
       4.25 us at ss_cold, half a period of margin on a figure read once a
       period, and nothing compared them. The Icarus bench runs the model on
       default parameters, so READY a period early would pass there.
     - major
     - The wakeup deck saves READY, and the measure prints the worst output
       error over every read after READY rises (``ready_err_pct``).
     - Project rows ``ready_settled`` (every corner) and
       ``ready_settled_rails`` (both rail cases at ss_cold), at most 0.1%, on
       the wakeup rows' own runs.
   * - 19
     - ``ready`` decoded three count flops that PD or RST_N clears together.
       From 110 or 111 an uneven clear passes 100, and READY pulses while the
       macro powers down. A run of the routed cells with PD raised at 110 and
       111 showed no pulse at tt or ss_cold, so the hazard is structural.
     - minor
     - READY comes from its own flop, cleared with the count, whose D input
       is ``count[2] & ~count[1]`` (states 101 and 100), so it still rises 7
       periods after release. The routed netlist drives READY from that flop.
     - ``logic_bench`` and ``logic_reset`` rows; the planted fault (READY one
       state early) gives 68 failed checks; ``blk_logic`` (7.0 periods).
   * - 20
     - The model bench compared from the first sample after the preset, inside
       the wake-up, so the start-up error entered the figure (0.02 dB at code 0
       at ss_hot and ss_cold). The model also left the op-amp input capacitance
       out of its summing nodes, held VCMI at 0.3 V and took its time constants
       from stand-in stages.
     - major
     - Two warm-up samples ahead of the compared twelve. C_COARSE_IN and
       C_FINE_IN from the op-amp deck on each summing node, VCMI from the bias
       block, and each loop's crossover from the op-amps on the drawn arrays.
     - ``model_agreement`` row.
   * - 21
     - ``gain_step`` changed the word 0.5 ns after a CLK rise, inside the fine
       hold whose output was fitted as a code-1 sample. A kick that drops bits
       off that sample enlarges the step, so a monotonicity failure could pass.
     - major
     - The word changes 20 ns after the falling edge that follows the last
       code-1 read, and the measure leaves out every sample whose word moves
       between its latching edge and its read.
     - ``gain_monotonic`` row; ``test_post_gain_step_*`` in
       ``tests/test_measure.py``.
   * - 22
     - One word-change sample read 8.5% off at reltol 1e-3 and not at 1e-4,
       with bit 3 appearing to switch while its second latch was closed. A thin
       latch margin was not ruled out.
     - major until settled
     - Settled as numerical. At reltol 1e-5 with a 0.1 ns step the closed
       second latch's store node moves by at most 0.113 V (9.5% of VDDD) on
       words 191, 192 and 255, well under a quarter of VDDD, and no code
       changes while its latch is closed. The latch is kept, and the
       word-change run uses ngspice's default tolerance.
     - ``blk_fine_latch_hold`` block deck (schematic, tt); ``code_change``
       row.
   * - 23
     - No run changed the word through the routed logic: the word-change run
       drove the core's G pins with ideal-timed edges.
     - minor
     - The model bench's whole-circuit run simulates the macro with the routed
       logic, with each word on the GAIN pins a quarter period before the CLK
       rising edge that registers it.
     - ``code_change`` row at every corner (within 0.2 dB).
   * - 24
     - Settling was timed for the positive step only, because every hold
       starts from the shorted outputs, while the extracted VOP carries 224 fF
       and VON 186 fF.
     - minor
     - Two stretched samples, one of each sign, with the worse time reported.
     - ``settling`` row (prints each stage's time for both signs).
   * - 25
     - No test called the settling or THD measures. Halving SETTLE_FRACTION,
       dropping the coarse band's divisor or swapping the pulse level failed no
       test, and the wake-up tests used errors of 3.3% and 50%.
     - major
     - Synthetic waves with known answers just inside and just outside each
       band, both orders wherever a worst is picked, and missing or garbled
       inputs that must fail.
     - ``tests/test_measure.py``. Each of 21 deliberate slips, made in a copy
       of the scripts, failed at least one test.
   * - 26
     - In the drawn fine array the edge-row units had one bottom-plate rim
       under the summing-node strip and the others two, with a larger share of
       the small bits there. The TopMetal2 bus crossed one row of units, and
       tracks ran the full cell width past their last drop. The ratio row at
       codes 1, 32 and 63 cannot see a bit-0 error below 19%.
     - minor
     - The dummy rows are moved out so that every strip covers both rims of
       every unit, no Cx unit sits in the rows under the TopMetal2 buses, the
       tracks and buses end at their last landing, and a bit-ratio row takes
       each bit's Cx/Ca (codes 1 to 32) with VIN driven opposite to VIP.
     - ``bit_ratio`` row of ``signoff/fine_array.toml`` (extracted). It is
       unmet at the one- and two-unit bits (0.63% worst, bit 1 at ff_hot,
       taken at 10 kHz) and stands in ``signoff/pending`` with three
       recorded attempts.
   * - 27
     - Halving CI cannot come from the macro decks alone, because the core
       decks already take about half of the table, and the coarse array adds
       its extraction and ratio bench.
     - major
     - Target 0.6 times the earlier table (at most 108 CPU minutes, or 0.6
       times commit 16b0c94's table on the machine that runs CI). The macro
       decks start from the power-down operating point on the sparse solver,
       the next stage's drives are pulse sources rather than comparators of
       CLK, the fine array's switches have fewer fingers, the sampled decks
       take 10 ns steps (trtol 25 in the core decks), the model's loop deck
       searches for its operating point once, and each saving is listed with
       the figure it was checked against.
     - The bench-minutes table of every CI run. On commit ff82a33 it read
       138.7 CPU minutes in 22 minutes, 0.70 of the 198.2 that 16b0c94's CI
       run read on the same machine (README, "What CI costs"). The CPU bound
       is not met, and the item stands in ``signoff/pending``.
   * - 28
     - A ratio row of 0.2% on each coarse gain is looser than the DNL budget:
       gain 4 at +0.2% and gain 8 at -0.2% both pass and shrink the 191 to 192
       step by 0.37 LSB.
     - minor
     - Each adjacent pair of extracted coarse gains (2/1, 4/2, 8/4) within
       0.1% of 2, and a DNL budget term of its own.
     - ``gain_pair_ratio`` row of ``signoff/coarse_array.toml``
       (extracted).
   * - 29
     - The noise deck servos the shorted coarse groups by instance path, and
       inside an extracted cell those names could vanish, so a servo would land
       on a new node without an error.
     - minor
     - The layout labels the group bottom-plate nets, the extraction keeps
       their names (``xca.spare_p``, ``xca.two_p``, ``xca.four_p``), and the
       servos and the model deck's latch resistors point at the new instances.
     - ``noise`` row on the extracted coarse array, with the deck's printed
       code check.
   * - 30
     - The planted logic fault patched the ``ready`` decode that the READY flop
       replaces, so it would no longer apply.
     - minor
     - The fault is rewritten against the flop's D input (READY one state
       early).
     - ``logic_bench`` row and its fault.
   * - 31
     - No placement of coarse groups of 1, 1, 2 and 4 units puts every group's
       centroid at the same point.
     - minor
     - The twos and fours are centred on each side's centroid, the one and the
       spare are a pair about it, and N is P turned 180 degrees, so the
       remaining gradient term cancels in the differential gain.
     - ``gain_pair_ratio`` row (extracted).
   * - 32
     - Three documents were wrong: case 4 said that the outputs are tied to
       VCM in power-down, while they float; the dnl fault's patch said the
       boundary step grows by half an LSB, while it grows by about 1.4; the
       datasheet said one source holds both summing nodes, while two do.
     - minor
     - Each text corrected.
     - Read against the netlists and the fault's
       ``dnl_typical`` figure.
   * - 33
     - The datasheet gave no output offset, and the op-amps' source and sink
       arrays were kit devices with m=, whose copies share one width and length
       draw and so overstate the arrays' mismatch.
     - minor
     - Each unit array is one device of the whole width with one finger per
       unit, and the datasheet gives the output offset with mismatch at codes 0
       and 255.
     - ``gain_mismatch`` row (offset at code 255 in its samples) and one
       run at code 0 outside CI, named in the datasheet.
