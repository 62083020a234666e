# Hit latch of the channel's own

On a mismatch draw outside the sign-off seeds the trimmed sigma at tt was 62 e-, because two searches read hit_q low at codes whose thresholds lay 170 to 200 e- under the injected 2000 e-. In the worse sample, rerun with its waveforms, hit rose to 1.8 V in the code-12 window while hit_q had gone high 20 ns before hit and fell back to 0 as hit fell. The kit's sky130_fd_sc_hd__dfrtp_1 netlist carries no junction areas or wiring, so its latch nodes hold only gate charge, and the Gear, trtol and cshunt options of the first cut (see hitlatch-loose-timestep.md) only moved the failure to other samples.

The hit latch is now a set-reset latch of two NOR gates and a two-inverter buffer, drawn from minimum nfet_01v8 and pfet_01v8 devices with their junction areas. It is static, so no node floats between edges, and clear wins while both inputs are high. The search and its check print the largest hit in each decision window beside hit_q, and every disagreement counts in the `search_errors` and `channel` rows. The options are back to plain Gear integration.
