Doolga design review
====================

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they could
show. A second reading of the plan and the specification added cases 7 to 9,
and a reading of the first landed circuit and of the amended plan added
cases 10 to 16.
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
       logic it reads 181.0 CPU minutes in 32 minutes, over the 160 and 30
       aimed at, and the item stands in ``signoff/pending`` with its three
       recorded attempts.
