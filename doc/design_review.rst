Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan.
Each finding below is a failing case that they worked through by hand. The test or run named
beside it covers the fix. Results are in the README's table and in the block notes (``doc/notes``),
each with the run and the view (schematic or extracted) that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The evaluate phase ended at the strobe. The threshold plates fell while the comparator
       integrated, so about half of the N = T decisions came out wrong.
     - high
     - Plates and RWL are held until the decision. PHE falls after it, then PHB, PHS and CLKC.
     - Column bench at every corner (0 errors). Kickback bench reads SUM - REF from the strobe
       to the decision.
   * - R2
     - Unselected bottom plates floated, so the total capacitance followed N. INL reached 1.1 to
       1.7 LSB and REF matched SUM only at N = 16.
     - high
     - A half-latch keeper on every plate, and a hold PMOS per plate gated by RWL[i]. A
       selected plate that stays high gets a strong hold once the plates have settled (design
       note K5).
     - ``review_r2k`` (stack against keeper at sf, -40 C), inl bench with N set by IN and by W,
       ``review_r2`` (W = 0x00FF, IN = 0xFFFF at ff and fs, 125 C), ``review_kickw0``, kickback
       bench (selected rows with W = 0).
   * - R3
     - Plates were released above VDD by the precharge switch's injection, 2 to 7 mV at
       N = 16, T = 15.
     - medium
     - PHS opens first and PHB 0.2 ns later. The keeper and the hold PMOS bleed the injection.
     - ``review_r3`` (precharge PMOS x1 and x3, tt).
   * - R4
     - REF did not copy SUM's coupling to the rails or its capacitance. A 10 mV VDD move cost
       4.5 mV.
     - high
     - REF is built of 16 Cu on VDD and 15.5 Cu on VSS behind copies of SUM's plate drives,
       with the same switches, input loads and a dummy of SUM's wire.
     - ``review_r4`` (10 mV VDD step during evaluate, tt). Kickback bench (even part).
   * - R5
     - The trim unit was too small to build on the Di node, so the step came out 3 to 7 mV.
     - high
     - MOS-gate trim units switched by their source and drain, bit k with 2^k units on each
       side, complementary; 0.15/0.3 um NMOS since design note C10.
     - ``make trim-transfer`` (trip point at codes 0 to 31, tt, extracted), delay bench at codes
       0, 15, 31. The extracted step is 1.018 mV on average (1.086 mV at the MSB), inside the
       plan's 0.8 to 1.2 mV (``doc/records.md``).
   * - R6
     - The input pair's area did not fit the summing line. Its gate rise at the strobe
       attenuated SUM - REF by 12 %.
     - high
     - Cu = 20 fF with a 12/0.5 um pair (6 um2).
     - inl bench (gain at ss and sf, 1.0 V), kickback bench (attenuation at ff).
   * - R7
     - The half-step budget was over-committed. Cap mismatch sums over 31.5 units and zero
       errors needs about 6 sigma of noise.
     - medium
     - Half unit sized by total capacitance (2.53 um square). Mismatch is its own budget line.
     - ``review_r7`` (30 cap-mismatch seeds at ss). Noise bench.
   * - R8
     - The trim's walk over temperature was under-budgeted. An 8 mV raw offset reached 4.6 to
       5.7 mV at 125 C.
     - high
     - Pedestal in TEST only. Walk budgeted at +45 % and -30 % of the trimmed amount. The offset
       bench prints the trim weight at each point of the walk record.
     - ``make walk`` (planted +-4 design sigma, twelve points, extracted core; ``doc/records.md``):
       missed, see Q3. Offset row.
   * - R9
     - The delay budget held one temperature. At 1.0 V the full-rail stages are slow hot.
     - high
     - Latch and Di' inverters sized at ss, 125 C, 1.0 V. Fallback at most 4 ns at ss, 125 C and
       later than the slowest decision.
     - Delay bench at ss, 1.0 V, -40 and 125 C (extracted). Column bench counts fallbacks.
   * - R10
     - The trim search decided each bit by one noisy decision, leaving 20 to 30 % of dies one or
       two steps off.
     - high
     - Majority of 31 decisions a bit, a check of the codes either side, a saturation flag. The
       checks take 93 decisions and are repeated after a correction (up to three), because with
       31 and one round dies whose ideal code lies on a boundary ended over one step at 1 and
       1.5 steps of noise.
     - Sequencer bench (``tb/``, 1000 seeded dies on the model, rows sequencer_bench and
       sequencer_reset); the planted single-decision sequencer fails it. Trim bench on ten
       mismatch seeds against the transistors (row trim_residual).
   * - S1
     - A fixed half-step pedestal could not centre the trim search, leaving up to 1.5 steps.
     - medium
     - The pedestal is switched in only in TEST, its sign set to centre the residual in use.
     - ``make walk`` (residual with TEST off). Offset row.
   * - P1
     - Plates that moved late settled through the keepers alone: 2 to 19 mV left at the strobe
       at ss, 1.0 V, 125 C with W = 0x00FF, IN 0xFF00 to 0xFFFF, THR 15 to 8.
     - high
     - IN and THR valid by CLK rise + 1.0 ns, and PHE no earlier than that at every corner
       (four delay cells after RUN, design note L12).
     - ctrl bench, row pin_contract (PHE 0.246 ns after t_V at ff, 1.32 V, -40 C). The column
       sequence holds the case, so the column bench runs it at every corner and the crossings
       record at ss, 1.0 V, 125 C.
   * - P2
     - The power saving of dropping the input latches was overstated. The logic without them
       is 36.3 uW against a 35 uW target.
     - medium
     - Logic target 40 uW, total about 80 uW.
     - Power bench with inputs at CLK rise + 1.0 ns: 90.32 uW in the CI run of 56ee1a8, the logic
       46.59 uW, 6.6 uW over its target (design notes L12, L13). The power row is met.
   * - P3
     - The CI budget was already exceeded, about 200 CPU-minutes before extraction.
     - high
     - Column deck made faster, offset searches shortened, faults aimed at one row, CPU time
       printed by CI.
     - ``.ci/run`` prints wall and CPU totals: 22 min 31 s and 142.4 CPU-minutes on 8 cores in the
       CI run of commit d44854b, with the model, sequencer, flow and production trim (design notes
       L11, L14).
   * - P4
     - The committed benches moved the plates during the decision once the input latches are
       removed.
     - medium
     - Benches launch IN and THR at CLK rise + 1.0 ns.
     - Column, power, kickback and ctrl decks bring IN and THR to their levels at t_V (written
       by ``benches/column_check.py``): 0 errors at every corner.
   * - Q2
     - The trim-range target rested on a 30-seed sigma, and the walk figures were misread. A
       30-seed sigma of 2.84 mV has a 95 % upper bound of 3.82 mV, and the weight of 0.3 came
       from a saturated search.
     - high
     - Sigma from 200 fixed seeds at tt and ss, its upper bound the design sigma. Trim range
       +-4 design sigma at tt and ss. Weights read with planted offsets inside the range. The
       macro's figure 1 - (1 - p)^8.
     - ``make sigma``: 2.704 / 2.612 mV at tt / ss, bound 2.949 mV, so +-11.8 mV. ``make
       trim-transfer``: -16.16 to +15.39 mV at tt, and -14.05 to +13.32 mV at ss (range met). ``make walk`` at +-11.8 mV: no
       search saturated. ``make yield``: 4.0e-4 of comparators and 3.2e-3 of macros over 5 mV,
       against 1e-4 (``signoff/pending``: trim_yield). All in ``doc/records.md``.
   * - Q3
     - Weight band, range and planted target could not all hold at 5 bits. A weak-inversion pair
       has a weight of 1.33 at 125 C.
     - medium
     - Weight band 0.75 to 1.25, planted target 4 mV, 5 binary bits kept. A term that cancels
       the PTAT weight is needed.
     - ``make walk``: weight 0.529 to 1.364 and up to 5.43 mV left, both missed
       (``signoff/pending``: trim_weight, trim_walk). Design note C10 records the trials: a
       longer, narrower unit took the weight from 0.48 to 0.53 at its low end, ideal linear
       units still walk from 0.68 to 1.35, and fixed loads on Di do not move it.
