Design review
=============

The plan of the channel was reviewed before any circuit was drawn, and a second reading of the
plan added one more case. Rows 1 to 12 are failing cases worked by hand from the kit's models
and Liberty files. Rows 13 to 19 come from a second round after the first channel was built,
which ran its netlists outside the project and read the plan for the drawn core, the
real-number model and the logic bench. Rows 20 to 30 come from a third round, after the
specification was built, which read the netlists, the extracted core and the waveforms of a
clean-clone CI run, ran them outside the project, and read the plan for the modes and the drawn
channel. Rows 31 to 34 come from a fourth round, after the modes were built, which read the bias
netlist, the supply-step and noise decks and their waveforms, ran them outside the project, and
hunted faults across the bias before it was drawn. Row 35 comes from a run outside the project
of the wake at slow with capacitance on ``vref``. The table gives the fix now in the design and
the run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The 2 MHz clock runs in SLEEP. At fast and 1.32 V, 16 flip-flops on the free-running
       clock draw 0.6 to 0.9 uA, so the 1 uA power-down row fails before any leakage.
     - high
     - Only the two ``en`` synchroniser flip-flops see the free-running clock. Every other
       flip-flop sits behind one sg13g2_lgcp_1 that is off in SLEEP.
     - ``frame`` at fast prints ``pd_ua`` averaged over 20 clock cycles of SLEEP with ``clk``
       running, and the ``vddd`` share apart (``pd_vddd_ua``).
   * - 2
     - ``x`` stepped by 1.0 to 1.3 V at fast between SAMPLE and HOLD, because ``g`` follows
       ``vdd`` while ``vref`` followed ``in``. S2 then dumps about 1 pC into the summing node.
     - high
     - ``vref`` is a replica of the held gate level at 15 uA less 0.3 V (``mr2`` and ``r2`` in
       the bias), so the step stays under 0.4 V at every corner.
     - ``pedestal`` prints ``x_sample_v``, ``x_step_v`` and ``out_min_hold_v``; ``settle``
       prints ``x_sample_v`` and ``out_min_hold_v``.
   * - 3
     - S1 balanced at g = vdd/2, where ``g`` never sits. At fast the PMOS half injects about
       four times the NMOS half and the net charge changes sign between corners.
     - medium
     - S1 is a minimum transmission gate balanced at the held ``g`` of about 1.7 V at
       typical. The triode memory of the regulated-cascode mirror is the fallback.
     - ``pedestal`` at every corner with 10 mismatch samples.
   * - 4
     - An op-amp offset sigma of 2 mV is 44 nA at fast (Rt = 45.5 kOhm), only 2.3 sigma of the
       100 nA share.
     - medium
     - 36 um2 input devices and 16 um2 loads. Over 10 samples the signed pedestal has a
       sigma of 38 to 45 nA at the three corners (schematic), about 2 mV if it were all op-amp
       offset, so the plan's 1.4 mV is not shown yet. The worst sample is 103 nA at fast.
     - ``pedestal`` with 10 mismatch samples at every corner.
   * - 5
     - Settling bands were fixed voltages or fractions of the absolute output.
     - medium
     - Every band is 0.5% of the step measured in the same run; ``wake`` takes its band from
       Rt times 10 uA measured by a later step.
     - The measurement tests: exponentials with 0.91 V and 1.09 V steps that must fail with
       0.52% left at 2 us and pass with 0.48%.
   * - 6
     - A break-before-make gap of 5 to 30 ns lets ``x`` slew MC out of saturation, after
       which ``in`` droops and the booster rails.
     - high
     - The gap is 1 to 5 ns at every corner.
     - ``phases`` at every corner, with its own rows on the least gap (at least 1 ns) and the
       greatest (at most 5 ns), and ``make crossings``; ``settle`` with the step on the HOLD
       edge prints MC's drain-source room (``mc_vds_hold_edge_v``).
   * - 7
     - The clocked wake starts 1 to 1.5 cycles late and the memory gate must be pulled from
       ``vdd`` to ``vbp_track``; a final value taken at the end of WAKE passes by construction.
     - medium
     - SLEEP and WAKE differ only in ``pwr_on`` and the clamp, both combinational from ``en``.
       ``wake`` holds WAKE for 15 us and takes its final value there.
     - ``wake`` at every corner; ``frame`` with ``en`` rising mid-period of ``clk``.
   * - 8
     - The level shifters have no defined state while ``vddd`` is absent, so the bias can run
       and S1 and S2 can close together.
     - high
     - Each level shifter carries a ``vddd`` detector that forces the SLEEP state while
       ``vddd`` is absent, at under 2 nA from ``vdd`` at fast.
     - ``phases`` raises ``vdd`` with ``vddd`` at 0 for 30 us, prints the switch states and
       the ``vdd`` current, then raises ``vddd``; its ``phases_overlap`` row holds the time
       with S1 and S2 both closed to zero.
   * - 9
     - A plain beta multiplier moves about 2(lambda_n + lambda_p) per volt, so the 100 us ramp
       start-up row needs supply rejection.
     - medium
     - Cascoded mirrors in the bias; start-up figures are read on a bias current.
     - ``startup`` prints ``start_us``, ``ramp_us`` and ``supply_sensitivity_pct_per_v`` from
       3.6 to 2.85 V.
   * - 10
     - WAKE clips at slow above about 28 uA.
     - low
     - WAKE reads 0 to 20 uA like a plain transimpedance stage. Above that it clips and must
       recover within SAMPLE.
     - ``overload`` at every corner: 30 uA through WAKE and SAMPLE, then a normal frame whose
       pedestal has its own 200 nA row.
   * - 11
     - Fault reruns and 2-core CI were under-counted.
     - low
     - Faults aim at short benches (``startup`` for the start-up sense slip).
     - CI prints the time of every run.
   * - 12
     - ``sample`` and ``hold`` change together at the end of SAMPLE through separate level
       shifters. If ``hold`` rises late, the driver sees 00 after S1 has opened and S0 closes
       for about 1 ns, which moves ``g`` by about 11 mV, or 0.55 uA.
     - high
     - ``hold`` is high in SAMPLE, HOLD and READ, and S0 is on only while it is low, so at the
       end of SAMPLE only ``sample`` changes. Both come straight from flip-flops.
     - The sequencer testbench checks that only ``sample`` changes at the SAMPLE to HOLD edge;
       ``frame`` runs the synthesised sequencer through the phase driver.
   * - 13
     - The pedestal's spread is the op-amp's offset. Over 30 seeds at fast the signed pedestal
       ran from -103 to +49 nA (sigma 33 nA) against a nominal -7 to -20 nA. The 12/3 um input
       pair alone gave 1.65 mV of offset sigma.
     - high
     - A 56/5 um input pair and 6/6 um loads: 0.58 mV of offset sigma over 30 samples at
       fast. The compensation was reworked with it (next row).
     - ``offset`` with its own ``opamp_offset`` row (sigma of 10 samples at most 1.0 mV at every
       corner); ``pedestal`` with 10 samples; ``make mismatch`` with 100 samples at each corner
       (doc/mismatch.rst).
   * - 14
     - A fourfold input pair moves the mirror pole from about 25 to about 5 MHz against a
       crossover near 2.2 MHz, about 54 degrees at fast; a larger Cf takes margin too.
     - high
     - A 20.8 kOhm nulling resistor puts a left-half-plane zero near 3 MHz, with a 4 pF Miller
       capacitor and a 60 uA second stage.
     - ``stab_tia`` at every corner and in ``make crossings`` (doc/crossings.rst).
   * - 15
     - The noise stretch row missed by two times (22.5 nA at typical, 29.7 nA at fast). The
       beta-multiplier core gave about 0.5 mV rms per device of 1.11 mV at ``out``, through
       I_B0 and ``vref``'s sink, unfiltered.
     - medium
     - cap_cmim filters on the I_B0 gate line (5 pF), on ``vref`` (1.5 pF) and on the op-amp's
       bias (2 pF), each with its corner above 430 kHz so that ``wake`` holds; Cf of 4 pF for a
       0.8 MHz read bandwidth.
     - ``noise`` at every corner, which writes its largest contributors to its run folder;
       ``wake`` at every corner.
   * - 16
     - The core's analog configuration could never pass. ``settle`` instantiates the bias, the
       op-amp and the phase driver, and in kind analog a listed cell without a layout fails its
       row while an unlisted one has no netlist.
     - high
     - signoff/core.toml lists ``core`` and its children only. Its deck,
       benches/settle_core.sp, includes the other blocks' netlists itself. The layout fault
       lives there, where LVS runs.
     - ``signoff run signoff/core.toml`` in CI: DRC, LVS, settling on the extracted core at
       every corner, and the S1 gate-via fault caught by LVS.
   * - 17
     - Unlisting the core's children breaks the core's schematic, benches/loops.spice and four
       stability rows.
     - high
     - The children stay listed, schematic only, and ``core`` loses its wire loads so that LVS
       can compare it. ``stab_tia`` instantiates ``core`` with the op-amp, Rf and Cf, so it
       runs on the extraction.
     - ``stab_tia`` on the extracted core at every corner; the other stability benches keep the
       leaf schematics.
   * - 18
     - The locked agreement row cannot tell a good model from a null one. The nominal
       transistor pedestal is only -7 to -20 nA, so a model that predicts zero pedestal meets
       the 20 nA row at every corner. Injection fitted from the pedestal run itself would be
       circular, and a fault in Rt moves the model and the transistors together.
     - high
     - Every parameter comes from a block run that is never the compared run: Rt and the read
       time constant from a step through ``tia``, the offset from the op-amp alone, the
       injection at 0, 5 and 10 uA from ``core`` alone with its summing node held at ``vref``,
       and the droop from a 100 us hold. The ``model`` bench prints what a null model (zero
       pedestal, 50 kOhm) misses by on every case, and own rows compare the model with the
       transistors on cases no parameter was fitted to: a 10 uA read in a frame, a 50 us hold
       and a frame right after another with the dark current stepped. Note that the locked row
       alone still does not discriminate at nominal. Of the own rows, only the 10 uA read does:
       the null model misses it by 140 nA at typical, 716 nA at slow and 1140 nA at fast, while on the other
       cases it misses by 12 to 18 nA, inside 20 nA. The Rf fault is aimed at ``model_rt``,
       the model's transimpedance from its ``tia`` run.
     - ``model`` at every corner with its rows ``model_agreement``, ``model_read``,
       ``model_long_hold``, ``model_dark_step`` and ``model_rt``, and the Rf half-length fault.
   * - 19
     - A corner-free logic bench cannot take the model's parameters from the model bench at the
       same corner, because benches share no results.
     - medium
     - The logic bench makes its own block runs at typical, where its rows are, and lists the
       parameters in its log. The droop's spread over temperature is printed by ``model`` at
       every corner (at -20, 27 and 85 C).
     - ``logic``, whose log lists its block runs and parameters.
   * - 20
     - WAKE does not read the whole photocurrent. With 10 uA in, ``out`` - ``vref`` sat 7 to 10%
       above Rt times 10 uA, because the ``vbp_track`` replica, a plain diode at half of M1's
       width, sourced 0.71 to 0.98 uA less than I_B0.
     - high
     - The replica is now a copy of M1 and M2 at the full 10 uA, with its drain held by a copy
       of the memory amplifier, so it sees M1's drain condition. Its sink and the filtered
       mirror diodes are built from unit fingers (``ng``), since a 2 um and a 4 um PMOS differ
       by 2.3% per micrometre of width.
     - ``track`` at every corner (rows ``track_intercept``, nominal, and
       ``track_intercept_sampled``, worst of 10 samples).
   * - 21
     - SLEEP leaves ``vref`` and ``out`` drifting. At fast ``vref`` reached 3.18 V 20 us into
       SLEEP and 3.41 V after 2 ms, and ``vdd`` drew 0.18 uA of the 0.91 uA power-down figure
       inside its window.
     - medium
     - Both are parked at ``vss``: an NMOS clamp on ``vref`` in the bias, with the replica
       ``mr2`` and ``r2`` cut by a series PMOS, and one on ``out`` in the transimpedance stage.
       The parking charge is taken at SLEEP entry, in about 0.1 us.
     - ``sleep`` at every corner (rows ``sleep_out``, ``sleep_vref``, ``sleep_wake``) and
       ``frame`` at fast (``powerdown_vdd``, ``powerdown_budget``).
   * - 22
     - The noise bench read ``out`` alone, while every other row reads ``out`` - ``vref``. At
       fast ``out`` showed 12.5 nA and ``out`` - ``vref`` 8.2 nA.
     - medium
     - The bench integrates ``v(out, vref)``, prints the single-ended figure beside it, and
       gives the bias's share of the output noise power. The bias lines to I_B0, ``vref`` and the
       op-amp are filtered (row 27). The 6 nA row and the 25% share are not met; see the
       pending list and the three attempts recorded with the rows.
     - ``noise`` at every corner (rows ``noise_adc`` and ``noise_bias_share``).
   * - 23
     - The held current had no supply-rejection row. A 100 mV step of ``vdd`` in the middle of
       HOLD moved the pedestal by up to 21 nA.
     - medium
     - The filtered PMOS line keeps its capacitor on ``vdd``, so the gates of the I_B0 mirror
       follow a ``vdd`` step. ``g``'s parasitics and the core were left as drawn.
     - ``supply_step`` at every corner (row ``supply_step``): steps of +100 and -100 mV
       against the same run without the step.
   * - 24
     - The model's agreement is close to construction. Its injection fixture replays the
       compared frame with only the op-amp loop replaced, and a null model misses the locked
       row by only 11.6 to 14.7 nA.
     - medium
     - The model is compared on the two modes: a 10 uA read in track mode and the 63-cycle
       hold at 85 C, each beside the null model's miss. The model's I_B0 - I_track now comes
       from a fixture run at zero signal, not from the track case. Note that the hold case at
       nominal still cannot tell the model from a null one.
     - ``model`` at every corner (rows ``model_track`` and ``model_hold63``).
   * - 25
     - The reset test looked at the outputs only 1 ns after each clock edge, so an unknown
       arising between edges (from the combinational ``pwr_on``) was not counted.
     - medium
     - The reset test checks the outputs after every clock edge and 1 ps after every change,
       with ``en`` moved between edges and the mode inputs unknown until set.
     - ``logic`` (row ``logic_reset``) on the RTL and the gate netlist.
   * - 26
     - The planned mode logic would break the power-down row: an 8-bit hold length and a
       synchronised ``track`` add 11 to 13 flip-flops, 0.35 to 0.4 uA of leakage at fast.
     - high
     - ``hold_cycles`` is 6 bits and ``track`` one, both static while ``en`` is high, loaded into
       the existing counter. The state is the outputs behind one awake bit, so the modes add
       no flip-flop; synthesis stops above 14 flip-flops or with a third one on ``clk``.
     - ``frame`` at fast (rows ``powerdown`` and ``powerdown_budget``).
   * - 27
     - Holding the bias filters' charge through SLEEP cannot work: about 0.6 pA of leakage at
       85 C spends the allowed 1 mV on 5 pF in about 8 ms, power-up starts them from 0 V, and a
       large capacitor on the beta multiplier's own nodes slows its start-up.
     - high
     - Each filtered line has its own diode at 30 uA, then 0.5 MOhm of rppd and 5 pF of
       cap_cmim behind the mirror gates. An RC timer from ``pwr_b`` first adds 25 uA of boost
       while the filters slew from the rails, then keeps the resistors bypassed for about
       2 us. Both end before SAMPLE.
     - ``wake_filter`` at every corner from the filter nodes at 0 V, at ``vdd`` and near their
       operating value (row ``wake_filter_start``); ``startup``; ``wake``.
   * - 28
     - A 1% track accuracy is out of reach for a static mirror. About ten devices set I_B0 -
       I_track, about 250 nA sigma by the kit's mismatch terms.
     - medium
     - The nominal intercept is bounded at 0.2 uA and the worst of 10 samples at 1 uA. Track
       mode reads the dark level to a few percent of full scale, and the frame mode stays the
       precise one.
     - ``track`` with and without samples.
   * - 29
     - Mode changes fail in ordinary use: with ``en`` high, frames loop READ to SAMPLE and never
       see ``track``; ``valid`` from WAKE entry flags unsettled output; ``hold_cycles`` = 0 wraps
       to the longest hold; a multi-bit value taken across domains can tear.
     - high
     - ``track`` is read where the synchronised enable leaves SLEEP, ``valid`` rises in track
       mode only after the WAKE count, values below 4 give 4, and ``hold_cycles`` is loaded at
       the HOLD edge. A change on that very edge gives one HOLD of 1 to 64 cycles, never a
       forbidden phase pair.
     - ``logic`` with ``hold_cycles`` at 0, 1, 3, 4, 63 and drawn values, track frames and 224
       changes while ``en`` is high (row ``logic_bench``); ``pedestal63`` at fast with 10 samples
       (row ``pedestal_hold63``).
   * - 30
     - A keep-out over the hold capacitor alone leaves the quiet nodes exposed, and the long
       cases on whole frames would take hours.
     - medium
     - The long cases (2 ms of SLEEP, the 63-cycle hold, track) run on ``afe`` with driven
       phases. The keep-out belongs to the drawn channel and its LEF, not built yet.
     - CI's run times for ``sleep``, ``pedestal63`` and ``track``.
   * - 31
     - Supply rejection held only at the moment its bench stepped ``vdd``. A +100 mV step 0.5 us
       before the read moved the pedestal by 24.9 nA at typical and 33.4 nA at fast, because
       ``rfp``'s body was on ``vss`` while ``cfp`` returns to ``vdd``. A static 10 to 18 nA
       remained from ``g``'s parasitics to ``vss`` and I_B0's own supply sensitivity.
     - high
     - Every filter resistor's body is on the rail its capacitor returns to. ``g`` is the hold
       capacitor's bottom plate over a ``vdd`` plane and ring, its wiring is shielded, and S0 is a
       PMOS alone, which leaves 3.6 fF to ``vss`` in the extraction. ``vref``'s filter is split
       between ``vdd`` and ``vss``, so ``vref`` and ``out`` move together after a fast step. S1 is
       unchanged. In the drawn bias ``pbf`` is ``cfp``'s bottom plate over a ``vdd`` plane and
       between ``vdd`` guard lines, and ``mnd`` is 6 um long, so ``mn2`` has more drain voltage
       and I_B0 follows a supply step less.
     - ``supply_step`` at every corner with steps 0.1 us after the HOLD edge, mid-HOLD, and 1 and
       0.5 us before the read, both signs (row ``supply_step``, the worst of the eight).
   * - 32
     - The noise estimate left out the noise sampled onto ``g``. ``.noise`` of ``g`` in SAMPLE
       times gm of M1 gives 7.0 nA at typical and 8.1 nA at fast, 74% of it above 16 kHz, where a
       10 us hold no longer cancels it.
     - medium
     - The estimate combines, device by device, the read path's density in HOLD and the density
       sampled onto ``g`` in SAMPLE with the correlation that a hold of T leaves, M1's channel
       noise taking the place of kT/C. It is printed at 4, 20 and 63 cycles with its parts. The
       stretch row holds, and the own rows on noise stay open with the new figures.
     - ``noise`` at every corner (rows ``noise``, ``noise_adc``, ``noise_bias_share``); the
       measurement's own tests.
   * - 33
     - With ``en`` high before ``vdd`` rises, the wake timer never ran and the first frame read
       4.29 uA at typical and 7.29 uA at slow.
     - high
     - The timer capacitor returns to ``vdd``, so ``t`` rises with the supply and every power-up
       is a wake.
     - ``powerup`` at every corner: ``en`` high, ``vdd`` over 1 us, the first frame's pedestal
       (row ``powerup_pedestal``, 50 nA) and the wake from ``vdd`` at 95% (row
       ``powerup_wake``, 5 us).
   * - 34
     - The drawn channel's CI can pass 30 minutes. The three frames take 13 minutes each and the
       faults run after them, and the extraction of each drawn block adds nodes to every frame.
     - medium
     - CI prints each run's time. The drawn bias comes in first, and the frame is shortened
       before any corner, row or fault is dropped. With the bias extracted the frames took 12.9 to
       13.2 minutes, and the configurations now run side by side: the clean-clone CI run of
       8f0e4d4 took 28 minutes 3 seconds.
     - CI's run times of ``frame`` and the faults.
   * - 35
     - Capacitance from ``vref`` to ``vss`` slows the wake of ``out``, which rides on ``vref``.
     - medium
     - The pin tables and operating conditions allow no load on ``vref`` beyond a
       high-impedance input.
     - No bench, since every bench leaves ``vref`` unloaded.
