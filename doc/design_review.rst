Design review
=============

The plan of the DUITRA channel was reviewed against the specification, the locked rows and the kit's
models before the cells were designed. Each fault below was shown with a worked case. The right-hand
column names the bench, row or run that covers it in this repository. Where the cover belongs to a
part that is not built yet, the row says so, and the part is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Without a shaper the Krummenacher noise integrates down to its own pole, about
       sqrt(a n kT CF)/q whatever I_K is (62 to 93 e- over the CF corners). The first noise split
       summed to 122 to 127 e- against the 120 e- row.
     - serious
     - Parallel share raised to 75 e- with a quiet PMOS mirror, series 65 e-, 1/f 40 e-,
       107 e- worst. The 80 e- stretch row is expected to stay unmet and is still printed.
     - ``enc`` row at every corner (noise bench). The per-device noise table in the datasheet
       is made from the tt ``.noise`` run.
   * - 2
     - A trim half range of exactly three sigma leaves no room for the scatter of a 30-sample
       sigma (13%) or for the range's proportionality to absolute temperature.
     - serious
     - Untrimmed sigma budget 4.5 mV, half range 18 mV sized at ss_cold, ratio 0.25.
     - ``trim_coverage`` row at every corner (trim bench).
   * - 3
     - A PMOS follower lifting out to 1.1 V leaves the folded output at 0.05 to 0.3 V, where the
       cascoded sink is in triode.
     - serious
     - NMOS follower in its own p-well, out and vref near 0.6 V.
     - Own ``op_margin`` row at every corner (opmargin bench), and the crossing runs.
   * - 4
     - With out at 1.1 V the NMOS Krummenacher tail sits above in, so the pair device whose drain
       is on in is in deep triode and the loop cannot hold out at vref.
     - serious
     - Common mode near 0.6 V, NMOS pair with PMOS mirror, at least 0.1 V of drain voltage on
       that device at ff_hot.
     - ``op_margin`` row; ``startup`` and ``recovery`` rows.
   * - 5
     - 100 pA at 70 C moves the baseline by about 8 mV against a 29 to 43 mV threshold, so codes
       land on the rails.
     - serious
     - vth is set as a global tune: vref plus the leakage shift and the 2000 e- peak, measured in
       the same run, never from the sample's own baseline.
     - Trim bench with 100 pA at every corner; ``channel`` row counts a code on a rail as an error.
   * - 6
     - A 1 uA DAC on a 2 uA pair tail gives a 2.3 mV LSB, so quantisation alone is 39 to 43 e-.
     - serious
     - DAC full scale is a fixed share (about 0.29) of the pair tail, mirrored from the same
       reference.
     - ``dispersion`` row; the trimdac's own analog row once it is drawn (pending).
   * - 7
     - One injection per bit cannot trim on silicon: with noise near 100 e- and an 81 e- LSB the
       search lands 82 to 97 e- wide, while noiseless transients report 30 e-.
     - serious
     - 2^repeats injections per bit with a majority vote, 32 on silicon, one in transistor
       benches.
     - The model's seeded-noise search record and the controller bench with a noisy channel
       model. Both belong to parts not built yet (pending).
   * - 8
     - A 50 MHz controller in every pixel costs 45 uW or more, over the 36 uW row, and a d_cosim
       controller draws no supply current, so the power bench would not see it.
     - serious
     - The controller is shared and outside the channel, with its clock gated off after done.
     - ``power`` row on the idle pixel; the flow's power report once the controller is built
       (pending).
   * - 9
     - A hit latch cleared only after each read turns a power-up or stale hit into a wrong top bit.
     - moderate
     - clear is held through the DAC wait and released one clock before inj.
     - ``channel`` row (the search starts with clear held); the controller bench case with a
       stale hit once the controller is built (pending).
   * - 10
     - The return edge of inj is an equal opposite step, and a 4 us wait left 0.5 to 1.5 LSB of it.
     - moderate
     - inj high for 0.5 us, then 7 us of settling, 10 us a bit.
     - ``channel`` row, whose search and hit train run in one continuous transient with that
       timing; controller timing checks once built (pending).
   * - 11
     - The follower ceiling limits out to about 1.5 fC at ss_cold, while the model was asked for
       linearity to 10 fC.
     - moderate
     - Linear range stated, sensitivity measured at 0.25 and 0.75 fC, model clipped at the
       ceiling, 10 fC kept as an overload case.
     - ``sensitivity`` row (gain bench); the model record once the model is built (pending).
   * - 12
     - 66 dB of open-loop gain loses 2.3 to 3.1% of the charge at the low cap corner.
     - moderate
     - 70 dB.
     - Own ``open_loop_gain`` row at every corner (loop bench).
   * - 13
     - The recovery budget counted only the linear return.
     - moderate
     - 5.7 us of linear return plus about 2 us of tail at 0.8 nA.
     - ``recovery`` row at every corner.

Second round
------------

The first cut was then read as a designer would read it, run on a clean clone, run on a mismatch
draw outside the sign-off seeds and run at the crossings of the specification's ranges. Faults 14 to
19 come from those runs, faults 20 to 23 from a second reading of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 28 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 14
     - vth was tuned on each sample's own channel at the bare peak of a 2000 e- pulse. A pulse
       that only reaches vth does not fire, so the untrimmed thresholds sat about 350 e- high and
       the codes centred near 11 of 31. A systematic offset of that kind uses up trim range that a
       sigma alone never shows: with a 6 mV mean and a 4.5 mV sigma against an 18 mV half range a
       three-sigma pixel ends at a rail, while sigma over half range reads 0.25.
     - serious
     - Global tune once per run on the mismatch-free channel, by bisection of vth until mid code
       fires on 2000 e- from the sensor within the 1 us window. ``trim_coverage`` holds the mean
       plus and minus three sigma of the offset over the half range inside -1 to 1.
     - ``trim_coverage`` at four corners (trim bench); ``hit_typical``; the crossing runs in
       ``doc/crossings.md``.
   * - 15
     - On a draw outside the sign-off seeds two searches read hit_q low at codes whose thresholds
       lay 170 to 200 e- under 2000 e-. The kit flip-flop, simulated without node capacitance,
       changed state with no clock edge, so the search read the flop, not the discriminator.
     - serious
     - A set-reset latch of the channel's own with junction areas. The search prints the largest
       hit beside hit_q in every window, and each disagreement counts as an error. One 1 us
       decision window for search, check and bisection.
     - Own ``search_errors`` row at four corners; ``channel`` row.
   * - 16
     - ENC reached 122 to 123 e- at 70 C with high passives, while the three corners then locked
       paired heat with low capacitance.
     - serious
     - Fourth corner fs_hot. The Krummenacher mirror returns a third of its diode current, so the
       pair's device on in carries a quarter of the tail and less shot noise reaches in (109 e- at
       fs_hot on the schematic, 116 e- with the three blocks extracted).
     - ``enc`` row at fs_hot; the noise table at fs_hot in the datasheet.
   * - 17
     - After 2000 e- the output undershot the baseline by 4 to 6 mV for about 5 us.
     - moderate
     - The mirror of 1/4 units at a 1.5 nA tail leaves 2 to 5 mV of undershoot, gone within
       0.02 mV 10 us after a 2000 e- pulse that is given back. The pulse response at the four
       corners is plotted in the datasheet and the undershoot printed by the pulse bench.
     - ``recovery`` row; datasheet pulse curves; ``search_errors``, which fails when a slot's
       residual moves a decision.
   * - 18
     - The gain bench's ``when v(out)=peak`` found nothing at three of six crossings.
     - moderate
     - The peaking time is the time of the largest sample, which always exists.
     - ``sensitivity`` row at four corners; the crossing runs.
   * - 19
     - The clean-clone CI took 31 min on a slower 8-core host, trim runs 117 to 185 s each.
     - moderate
     - Every threshold search runs in 10 us slots of one transient, each charge given back 1.5 us
       after it, instead of one transient with its own operating point per step, and the
       controller's clear and inj run only while the search needs them.
     - Trim run and CI times recorded in the README.
   * - 20
     - The revised ENC budget summed to 116.5 e-, not the 104 e- it stated.
     - serious
     - Budget rewritten from the per-device split measured at fs_hot.
     - ``enc`` row at fs_hot.
   * - 21
     - The nominal benches share the tune. Switching mismatch back on would run them on a seed-1
       draw, and a reset drops every earlier alter, save and stop, so vth would fall back to the
       frame's value.
     - serious
     - The tune restores the header's own MC_MM_SWITCH, carries vth across the reset with
       alterparam, and every bench repeats its saves after it.
     - ``fire``, ``hits`` and ``channel`` rows; ``doc/notes/bench-tune-round-trip.md``.
   * - 22
     - A search-error row held to within 0.25 LSB above 2000 e- fails correct searches, because a
       1 x 1 um Cinj has 0.47% mismatch (9 e-).
     - moderate
     - The row rechecks the searched code with 2010 e- and the next code up with 1990 e- through
       Cinj. A threshold within a few electrons of 2000 e- is decided either way by the slots
       before it, and the 10 e- either side keep such a correct search from failing while a
       search a code off still fails.
     - Own ``search_errors`` row; ``doc/notes/bench-threshold-slots.md``.
   * - 23
     - Extraction renumbers devices, so the op_margin bench's device probes fail once layouts are
       used.
     - moderate
     - op_margin runs in ``signoff/opmargin.toml``, which keeps every block a schematic.
     - Own ``op_margin`` row.
   * - 24
     - The main figure had almost no margin: trimmed sigma 38.8 e- at fs_hot on CI's draw, 39.3 e-
       on another draw and 35.5 e- at ss, 1.7 V, 70 C with high passives, against 40 e-. The LSB
       was about 120 e- at fs_hot, so quantisation alone was 35 e-.
     - serious
     - The first stage no longer slews (fault 25). Narrower DAC units (0.96/20) met the 32 e-
       aim on CI's draw but let the coverage reach -1.01 on another draw, so the units stayed
       1.12/20. The trimmed sigma at fs_hot is 35.3 e- on CI's draw and 34.4 e- on another, and
       the 32 e- aim is recorded as not reached after three attempts.
     - ``dispersion`` and ``trim_coverage`` rows at four corners; a draw that CI does not use
       (``--seed 101``) recorded in the datasheet.
   * - 25
     - The discriminator's first stage idled with trim_n near 0.21 V and slewed about 0.6 V through
       the drawn DAC's 38 to 103 fF, which widened the untrimmed spread, cost 6% of ENC after
       extraction and missed the block's own 100 ns delay at three crossings.
     - serious
     - Diode loads hold trim_p and trim_n within tens of mV, their currents are copied onto a
       small output node, and a 10 x 10 um MIM between the loads filters the preamplifier's
       noise (``doc/notes/discriminator-first-stage-slew.md``).
     - ``enc`` row at fs_hot; the discriminator's own delay row at the four corners and at every
       crossing of ``make crossings``.
   * - 26
     - Clear held high while the controller is idle would keep every latch of the column cleared,
       so the hit train after the search would read misses and no hit could be held outside a
       search.
     - serious
     - Idle, the controller passes read_clear to clear and test_inj to inj, and ignores both while
       busy.
     - ``channel`` row at four corners with the RTL in d_cosim; the controller bench's cases for
       test pulses and clears while idle and busy.
   * - 27
     - A planted slip in a drawn block's schematic never reaches the simulation, because the block
       is simulated from its layout.
     - serious
     - The model's planted fault is in the bias block, which is simulated from its schematic, and
       is caught by an own row on the model's return time.
     - ``model_return`` row and its ``[[fault]]`` entry.
   * - 28
     - A model with one linear trim step and no noise gives only quantisation, a tanh clip at a
       150 mV ceiling flattens 0.75 fC by 6%, and a trim centred on 15.5 is 50 e- off a tune on
       code 16.
     - moderate
     - The model's clip is flat within 1% at the measured charges, its trim is centred on code 16,
       and its search record takes each sample's offset and half range from the sign-off run and
       reports the increment that noise adds.
     - ``model_agreement`` row; the model records in ``doc/model.md``.
   * - 29
     - CI took 32 min on one 8-core host and 6 min 46 s on another, before the d_cosim, model, logic
       and flow benches were counted.
     - moderate
     - The trim bench runs 27 slots instead of 44 (coarser steps where the figure needs less
       resolution, 40 ns decision windows, the half range from codes 16 and 31), the controller's clock runs only while it is busy,
       the model fault is judged at fs_hot alone, and the logic bench takes seconds.
     - README run times.
   * - 30
     - ``repeats`` is a 3-bit port for 1 to 32 injections a bit. With 6 the controller ended on
       code 0 for a pixel that fires up to code 20 (a bit needed more than 64 fires in 32 slots),
       and with 7 the vote's 7-bit threshold wrapped to 0, so one fire in 32 kept a bit. The bench
       tried 0 to 5 only.
     - serious
     - The controller samples 6 and 7 as 5 (32 injections a bit, kept on 17 or more), as the
       register table says.
     - ``logic_bench`` row: a pixel firing up to code 20 at repeats 6, votes of 1, 16 and 17 in 32
       at repeats 7, and noisy pixels at every value from 0 to 7
       (``doc/notes/logic-repeats-wrap.md``).
   * - 31
     - At fs, 1.7 V, 0 C with high passives the controller's search found code 16 and the
       control-code search 150 us later found 15, because the code-16 slot lifted hit only to
       0.38 V.
     - serious
     - The threshold does not drift (0 in 3 e- bins over 230 us at that crossing). The slot
       followed the hit train's 5x test charge by 10 us, whose return step leaves the baseline
       0.4 to 1.0 mV low there, and the bench's tune at 1966 e- was resolved to only 33 e-. The
       bench now sets vth midway between the vth values at which its target code and the next
       code up just fire on 2000 e-, so 2000 e- sits in the middle of the corner's own LSB, and
       it records the threshold at the target code before and after the searches and the
       baseline after the 5x charge (``doc/notes/bench-channel-train-tail.md``).
     - ``channel`` row at the four corners and at every crossing of ``make crossings``, which now
       holds this crossing and the channel bench; ``channel_drift`` and ``train_tail`` rows.
   * - 32
     - The channel bench's nominal channel kept the top bit and dropped the four below it at
       every corner, so a slip that drops every lower bit would pass it.
     - moderate
     - The bench aims at code 21, so both searches must keep bits 4, 2 and 0 and drop bits 3
       and 1.
     - ``channel`` row.
   * - 33
     - The pixel had no row select: the hit_q buffers of a column fight, a readout clear or test
       pulse reaches every row, and the register can be written but not read back.
     - serious
     - A row select gating inj, clear and a tri-state hit_q, and a read strobe onto tri-state
       column lines. Planned, not built.
     - The pixel bench and the pixel logic bench, planned (``signoff/pending``).
   * - 34
     - With hit as the stamps' clock and no hysteresis, noise re-crossings near threshold and on
       slow trailing edges make false second hits, which no noiseless transient shows.
     - serious
     - A seeded-noise count of rising edges on the transistor channel, hysteresis in the
       discriminator if it shows any, the mask enabling the capture instead of gating the clock.
       Planned, not built.
     - A noise-edge row and record, planned (``signoff/pending``).
   * - 35
     - An 8-bit stamp at 20 ns wraps in 5.12 us, within the time over threshold after 4 fC.
     - serious
     - 10-bit stamps with a readout deadline of one wrap after the first hit. Planned, not built.
     - The pixel bench and the walk record, planned (``signoff/pending``).
   * - 36
     - The Gray time-stamp bus toggles in every pixel, and a few tens of attofarads to ``in``
       inject 110 to 225 e- an edge; inside d_cosim no run would see it.
     - serious
     - Shielded fixed tracks kept off ``in``, CF, Cinj and the bias filters, and a run of the
       assembled channel with the bus counting. Planned, not built.
     - The assembled channel's configuration, planned (``signoff/pending``).
   * - 37
     - The area aim did not close: preamp, discriminator and a 4000 um2 DAC already exceed
       7500 um2 before the other blocks and the logic.
     - moderate
     - A budget per block adding up to about 12500 um2 (50 x 250 um); 7500 um2 stays a goal.
       Planned, not built.
     - The assembled area record, planned (``signoff/pending``).
   * - 38
     - The model's search record rebuilt each sample's step from its untrimmed threshold, which
       the trim bench bisects in 100 e- bins, so its noiseless figure moved by 9 e- with a bench
       setting and its noisy figures with it.
     - serious
     - The record starts each sample at its threshold at the searched code (14 e- bins) and steps
       it by the sample's half range over 15.5 (own row ``trim_half_range``). It prints its
       noiseless figure beside the transistors', and a chip's figure as the transistors' trimmed
       sigma with the record's noise increment in quadrature.
     - The model records in ``doc/model.md``, with their run.
