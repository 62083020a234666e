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
