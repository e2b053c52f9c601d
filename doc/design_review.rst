Design review of the channel plan
=================================

The plan was read by reviewers who had only the specification and the plan, and who worked concrete cases
through it by hand. Each finding below was fixed in the plan before the first circuit was drawn. No limit was
eased. The last column names the bench (``signoff/rxfe.toml``) or run whose figure covers the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The logic's input vector had no clock, so the code stayed at 1000000 and done never rose (cal bench).
     - serious
     - Input vector {clk, rst_n, cmp}, with clk bridged from the comparator's buffered clock node.
     - cal and chan benches: ``search_ns`` and done rising (rows search_time, function). The logic bench
       drives the d_cosim wrapper and checks the vector order (row logic_bench).
   * - R2
     - A current sink at the CG source added 0.8 to 1.3 to F, so NF reached 5.1 dB at slow_hot.
     - serious
     - CG source returned through Rb, match gm1 = 1/Rs - 1/Rb, gm2 R2 set between cancellation and balance.
     - lna bench: ``nf_db``, highest from 0.4 to 2.0 GHz, every corner (row nf).
   * - R3
     - At 1.5 mA and 4.5 mS a side the drains left saturation on the held charge near -22 dBm, IIP3 -12 to
       -14 dBm at slow_cold.
     - serious
     - 0.75 mA and 2.25 mS a side, hold capacitor 0.4 pF or less, active drain CM loop at 0.6 vdd, gain in Rf.
     - conv bench: ``drain_swing_mvpp`` at 0.4 GHz. model bench: IIP3 from the odd-order terms fitted to clocked
       channel runs, -3.69 dBm at slow_hot, the lowest, in the CI run of 71fd6a0 (row iip3), and the transistors
       run at the model's 1 dB point (project row p1db_agreement).
   * - R4
     - Mirror-set gates at 1.07 V (transconductor) and 1.02 V (CG) at 1.08 V and -40 C.
     - serious
     - Every mirror-set gate at least 0.2 V under vdd at slow_cold.
     - loop bench: ``mirror_headroom_v``, every corner.
   * - R5
     - Supply ramp at slow_cold left both TIA outputs at vdd with the PMOS input pair off.
     - serious
     - CMFB acts on the second-stage current sources.
     - startup bench: ``cm_ratio`` from a ramp and from outputs at vdd, every corner (row startup).
   * - R6
     - Comparator pair below threshold at slow_cold; a stale decision left up to 48 mV.
     - serious
     - Long-channel comparator pair and error amplifiers, at least 0.1 V of overdrive at slow_cold.
     - cmp bench: ``resolve_ns``, the comparator's decision on 0.5 mV or less past its own offset, three
       mismatch samples at slow_cold, slow_hot and fast_cold (project row cmp_resolve, 5 ns); rows offset and
       function.
   * - R7
     - Gain parts multiplied to 28.8 dB against 24 dB written; -16 dBm needed 0.55 V a side at cold.
     - serious
     - Gain plan of 24 dB typical, 21.5 dB lowest corner, 27 dB highest, every loss listed, Rf set last.
     - conv bench: ``gain_db`` at 0.4, 1.0 and 2.0 GHz, every corner (row gain). model bench: ``p1db_dbm``,
       -15.33 dBm at slow_cold and -15.60 dBm at slow_hot, the lowest, in the CI run of 71fd6a0, once half of Rf
       moved to rsil (``doc/notes/p1db-slow-cold-output-swing.md``).
   * - R8
     - The 32-code step after bit 6 left 4.6 mV at slow_hot (time constant 4.9 ns).
     - minor
     - Settling time constant 2.6 ns or less at slow_hot.
     - cal bench: ``offset_mv`` at slow_hot with mismatch (row offset).
   * - R9
     - LO buffer power low by about 1.5 mW for 45 to 70 um switches.
     - minor
     - 4.5 mW for the LO buffers, 23 mW in total.
     - conv bench: ``power_mw`` at 2 GHz, typical (row power).

Second review: calibration under a received signal, the Q load, the layout plan and the model fit
---------------------------------------------------------------------------------------------------

After the first channel had landed, the plan was read again with two cases raised against it (S1, S2) and by a
reviewer who had only the specification and the changed plan (S3 to S8). Each finding was checked against the
landed netlists where they existed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A -40 dBm tone at 1.010 GHz during the start-up search put 50 mV of 10 MHz on the TIA output, so a wrong
       first decision left 50.2 mV after the search on one cal sample at slow_cold.
     - serious
     - The LNA has an enable (``en``, from done). While it is low, two small switches pull the CS and CG gates to
       vss and both devices turn off. The transconductors, LO, mixers and TIAs run as in reception.
     - cal and chan keep a -40 dBm tone on from time zero (rows offset and function, 12 mV). chan prints
       ``mute_db``, the tone on the Q output while muted against reception.
   * - S2
     - Releasing the mute stepped every transconductor gate by 0.4 to 0.6 V, and the CS gate came back through
       20 kohm and 4 pF, so the gain settled over hundreds of ns after done.
     - serious
     - Output holds (a resistor and switch on each LNA output) keep the outputs near their reception DC while
       muted. Each hold is switched by an inverter on its own device's gate, so it lets go only as that device
       turns on. The CS gate bias is 2 kohm, the CG gate filter 3 kohm, and the replica chains run at 200 uA, so
       the gates recover in tens of ns. The transconductor coupling capacitors are 0.375 pF, so the step that
       still reaches the pair's gates decays in about 8 ns.
     - chan: ``ready_ns``, done to the last point where the output, less the fitted offset and tone, lies more
       than 1 mV from zero, every corner (own row ready, 150 ns).
   * - S3
     - The Q TIA had no DAC, so its inputs sat 67 mV below the I TIA's (0.23 V at slow_hot).
     - serious
     - A second DAC on the Q TIA, held at 1000000 on chip.
     - loop bench: ``tia_i_cm_v`` and ``tia_q_cm_v``, every corner.
   * - S4
     - A cubic fitted to a static transconductor run misses the open-quarter drain swing (six times larger) and
       the LNA's own distortion, so IIP3 could pass on the model while the transistors miss -10 dBm.
     - serious
     - The cubic is fitted from a clocked run from the LNA input with the LO at 1 GHz, and the model's
       compression is checked against one large-signal channel run.
     - model bench, every corner: the odd-order terms from channel runs on the conv deck (extracted LNA, LO
       1 GHz), and the transistors run at the model's 1 dB point (row p1db_agreement, T5).
   * - S5
     - The plan's 0.40 V across R2 at 20 uA/um caps gm2 R2 near 4.5.
     - minor
     - None needed. The landed LNA drops 0.59 V across R2. Running the CS device at 10 uA/um (200 fingers)
       was tried for gain and gave 0.1 dB less, so it was not taken.
     - lna bench: ``lna_gain_db`` and ``nf_db``, every corner (row nf).
   * - S6
     - The plan's gm Rs of 2 put the transconductor gate near 1.03 V at slow_cold.
     - minor
     - None needed. The pair runs at gm Rs near 1.8, now at 0.2 um.
     - loop bench: ``mirror_headroom_v``, every corner.
   * - S7
     - The DAC's mid-code current was missing from the level-shift sinks.
     - minor
     - None needed. Both TIAs' sinks count the 21.3 uA of their DAC at mid code.
     - loop bench: the TIA input common modes.
   * - S8
     - The residual budget was written as 8 mV (one LSB, not half), and 27 dB at the highest corner puts
       -16 dBm beyond the output swing.
     - minor
     - Budget corrected to 9 mV. The second bore on the p1db stretch row only, which the model with a
       fifth-order term missed at slow_cold (-16.05 dBm) until half of Rf moved to rsil.
     - cal: ``offset_mv``. model bench: ``p1db_dbm`` (stretch row), -15.33 dBm at slow_cold in the CI run
       of 71fd6a0, and the transistors' compression at that level (project row p1db_agreement).

Third review: the Q search, I/Q balance, the IIP2 trim, the model from blocks and the run time
------------------------------------------------------------------------------------------------

A reviewer read the specification, the changed plan and the landed project and ran no simulation. The findings
below are those that bear on the run time, the model and the Q search. T2 and T4 were covered
once the IIP2 trim was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Merging the extracted LNA's fingers into one device with ng lost a quarter of the gate capacitance, so
       the merged LNA read 0.5 dB more gain and 1 dB better S11 at slow_hot.
     - serious
     - Each group of fingers that agree in all four nets and every parameter becomes one unit-finger instance
       with m (``layout/merge_fingers.tcl``). LVS and the LNA's own configuration keep Magic's netlist.
     - ``make fingers`` (``runs/fingers.tcl``) on 71fd6a0 against Magic's netlist: LNA gain, S11 and NF over
       0.4 to 2.0 GHz within 0.005 dB at the four corners, conv at slow_hot and 2.0 GHz equal to 0.001 dB
       (``doc/notes/lna-extraction-finger-by-finger.md``). Every channel bench of ``signoff/rxfe.toml``
       simulates the merged netlist.
   * - T2
     - Both comparators keep clocking at 40 MHz after done, so their kickback mixes a 30 MHz IF tone onto
       f2 - f1 (LO 1 GHz, tones at 1.030 and 1.040 GHz), and a trim would null a spur. In-band -25 dBm tones
       clip the TIA at slow_cold.
     - serious
     - The comparators' clock buffers are gated by done (a NOR of clk and stop in ``cells/cmp.spice``, so
       clkbuf is clk OR done) and hold the latches in precharge. Done rises in the clock's high phase, so the
       stop leaves no runt, and a reset clears done and lets the clocks run. The IIP2 tones out of the channel
       and off the clock's harmonics come with the IIP2 bench.
     - cal, 3 mismatch samples at slow_cold, slow_hot and fast_cold: ``stop_runt_v`` (project row
       clock_stop, at most 0.1 V), the deepest clkbuf dip or highest tail-gate rise after done, 2.1 to
       43.5 mV in the run of a1cae81 (``doc/datasheet.md``). logic bench: a reset after done restarts both
       searches (rows logic_bench and logic_restart). iip2 bench (``benches/iip2.tcl``): tones at LO + 410 and
       430 MHz, out of the channel and off the clock's harmonics, the product at 20 MHz over four of its periods,
       read after the offset search with both clocks stopped. The search of ``make iip2-search`` shows on sample
       1 that the untrimmed product moves 2.07 dB per dB of tone level on I and 1.92 on Q, in the search of efde84d (``doc/iip2_search.md``).
   * - T3
     - With the Q search, the 100 ns before done holds Q DAC steps of 2 to 8 mV, which put 2 to 6 mV into the
       muted-tone fit against about 68 mV received, -31 to -21 dB against the -30 dB row.
     - serious
     - The chan bench reads the muted tone in a short run of its own before the search: reset held, so done
       stays low and both codes stay at 1000000, 30 ns of settling, then one IF period on both outputs, each
       against its own reception.
     - chan, every corner: ``mute_db`` (project row mute), the worse of I and Q, -50.1 to -46.8 dB (slow_hot)
       in the run of a1cae81.
   * - T4
     - IIP2 at four corners and three samples with a trim search in each run would cost 120 to 240
       core-minutes, beyond the budget of CI on two cores, and its slow runs would repeat each other.
     - serious
     - IIP2 at the typical process and supply only, three fixed-seed samples, each run taking -40, 27 and
       105 C itself. The search runs outside CI (``make iip2-search``, ``runs/iip2.toml``) and commits its codes
       with their generator (``benches/iip2_codes.txt``, ``runs/iip2_codes.tcl``). CI reads IIP2 at the
       committed codes, one record a sample and temperature. The floor against reltol and the time step was
       recorded first (``doc/notes/iip2-mechanism.md``).
     - iip2 bench in CI (row iip2): in the CI run of 5a07fac, +46.51 to +80.24 dBm over the three samples at
       -40, 27 and 105 C, the same as the search within 0.01 dB; samples 1 and 3 miss +50 dBm at -40 C, which
       stands in ``signoff/pending`` (``doc/notes/iip2-trim-temperature.md``). The README's run-time table gives its core-minutes.
   * - T5
     - At typical and fast_cold the transistors compress only 0.44 to 0.52 dB at -16 dBm, so a term fitted
       there is extrapolated to the 1 dB point, and a fifth-order term moves the IIP3 read at -25 dBm.
     - serious
     - A fifth-order term fitted with the cubic from channel runs at -20 dBm and 1.5 dB under the cubic's
       1 dB point. The transistors run at the model's 1 dB point and must compress 1 dB within 0.1 dB. IIP3 is
       read at the highest level from -35 to -55 dBm where the fifth-order term adds less than 0.1 dB.
     - model bench, every corner: ``p1db_compression_db`` (project row p1db_agreement), 1.017 to 1.032 dB in
       the CI run of 71fd6a0, and ``twotone_dbm`` and ``iip3_fifth_share_db`` beside ``iip3_dbm`` (rows iip3
       and iip3_stretch), tones at -40 or -45 dBm with a fifth-order share of 0.069 dB at most.

Fourth review: the model's fault, two-tone records, the IIP2 trim's gate coupling and the drawn LO and mixer core
------------------------------------------------------------------------------------------------------------------

A reviewer read the specification, the changed plan and the landed project and ran no simulation. U6 was found in
a check on the landed tree. U1 and U2 bear on the drawn LO and mixer core, which is not built yet, so their fixes
stand in the plan and no run covers them yet. U3 came with the IIP2 trim.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A capacitance-only extraction of the mixer core lumps each 150-square gate comb into one node, about
       1.2 ps of RC delay that no row on gate timing would see (slow_hot, LO 2.0 GHz).
     - serious
     - Mirror-image gate routes wide enough for under 0.3 ps of comb delay, with each route's length and squares
       printed by the layout script.
     - Not built yet: the drawn LO and mixer core does not exist.
   * - U2
     - A 50% rising-edge skew row reads 0.9 ps where a symmetric gate-bias trim leaves the conduction-window
       centres, and so the quadrature, unchanged.
     - serious
     - The row is the quadrature error of the conduction-window centres at the switch's turn-on level, at most
       1.4 ps, with the window widths printed.
     - Not built yet: the quadrature bench comes with the drawn core (``signoff/lomix.toml``).
   * - U3
     - With AC-coupled switch gates a bench that holds an LO phase leaves every switch off, and the gate bias
       drifts through the conv window for 19 to 38 ns.
     - serious
     - Gate bias lines as mixer ports driven by the trim DACs, held phases driven to vdd through 1 kohm, and
       Rb (Cc + Cg) of a few nanoseconds.
     - loop and startup benches: the held pairs' bias lines go to vdd and to vss through 1 kohm (loop prints
       ``held_gate_i_on_v``, 1.2 V at typical, and the off gates at 0 V). The bias settles in about 7 ns
       (2 pF coupling, 1 kohm in the mixer and 1 kohm with 4 pF on the trim's line). conv at slow_hot and
       LO 2.0 GHz on a copy of 525e645 read 22.637 dB after 30 ns and 22.623 dB after 80 ns of settling.
   * - U4
     - A one-line fit over a short settle lets drift and unfitted lines into the products, and a product under
       a floor that falls 1.5 dB per dB reads as third order.
     - serious
     - One least-squares fit of an offset, a ramp and every line above the products (``benches/linefit.tcl``,
       with known-answer tests in ``tests/linefit_test.tcl``), 200 ns of settling, a window of whole periods, and
       the slope of both products between two levels at slow_cold. The clock lines that the review did not
       name are in ``doc/notes/twotone-clock-lines.md``. The IIP2 bench places its tones at LO + 410 and
       430 MHz, with the product at 20 MHz over a 200 ns window of whole periods, and fits every intermodulation
       line of the tones up to third order around each LO harmonic beside the offset and the ramp
       (``linefit::fit_whole``, with known-answer tests in ``tests/linefit_test.tcl``).
     - ``make twotone`` on 7af435f (``doc/twotone.md``, extracted LNA, comparator clocks stopped at done): at
       slow_cold both products rise 2.84 to 3.33 dB per dB at LO 0.4 and 1.0 GHz, so those figures stand. At
       2.0 GHz (2.51 and 1.09 dB per dB) and at the specification's tones (4.05 and 2.70 dB per dB) they do not.
       The line that the running comparator clock left at 2.0 GHz on 94e0860 has gone (IM2 0.4 to 7.9 uV against
       30 to 45 uV); the residual at slow_cold and 2.0 GHz and the bent slope at the specification's tones were
       not run down (``doc/notes/twotone-floor-2ghz.md``).
   * - U5
     - Image rejection computed with the phase between the outputs in place of the phase error gives about
       0 dB for every channel (1.01 and 1 degree read -0.15 dB for 40.0 dB).
     - serious
     - The formula takes the phase error from quadrature, with known-answer tests (40.0 dB for 1.01 and 1 degree,
       I and Q swapped alike).
     - ``benches/iq.ngs`` with ``tests/cases/iq.sp``: 39.96 dB for Q/I of 1.01 and 1 degree and for I/Q of 1.01
       (the larger amplitude on either output), the same with the RF below the LO, 9.54 dB for a factor of 2,
       21.16 dB for 10 degrees either way. The phase error's sign follows the side of the LO, so records of I
       and Q swapped whole read -39.96 dB, because the tone then lands on the image side. A missing record or
       side fails. conv: ``image_rejection_db`` (rows image_rejection and image_rejection_mismatch).
   * - U6
     - A 40 ns window reads 1.51 degrees of phase error and 37.5 dB of image rejection where 100 ns reads
       0.014 degrees and 67.0 dB (typical, LO 2.0 GHz).
     - serious
     - Balance figures from a window of whole IF periods.
     - conv runs 30 ns of settling and then one whole IF period (100 ns), over which gain, power and the
       balance are read. At typical and LO 2.0 GHz it reads 0.077 degrees of phase error and 49.4 dB.
   * - U minor
     - The model bench's fault must fail iip3 by its figure and leave the bench running, and model_gain can't
       see a cell fault.
     - minor
     - ``tests/faults/gm_degeneration_rsil.patch``: the transconductor's degeneration and replica resistors on
       rsil. The pair keeps its bias and the model bench runs to its end.
     - ``signoff run signoff/rxfe.toml``, fault entry ``spec:iip3``, in the CI run of 94e0860: the
       model bench ran to its end at all four corners of the faulted copy and read -13.59 (typical), -16.25
       (slow_cold), -14.73 (slow_hot) and -11.55 dBm (fast_cold), against the row's -10 dBm.
   * - U minor
     - An IIP2 sample of 5 to 7 records of 200 ns settling and 200 ns window takes 15 to 21 minutes, and merged
       copies of a 28-finger switch keep the length spread of one finger.
     - minor
     - Codes stepped inside one transient per temperature or a recorded search, and the trim's range sized from
       one finger-by-finger mismatch set outside CI.
     - Not built yet: both come with the IIP2 trim.
   * - U7
     - A check on the landed tree: the model bench fits 40 ns, under half an IF period, so p1db_agreement reads
       1.02 dB where the transistors compress well over 1 dB (slow_hot).
     - serious
     - Not fixed: figures withdrawn.
     - None yet.
