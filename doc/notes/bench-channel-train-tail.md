# Channel bench after the hit train's 5x charge at cold

At fs, 1.7 V, 0 C with high passives the channel bench reported one error: the controller's search found code 16 at 100 us, and the control-code search on the same channel at 200 us found 15, because its code-16 slot lifted hit only to 0.38 V (`signoff sim crossings/crossings.toml channel --corner fs_cold`, extracted, with the bench of the last commit before this note).

The channel's threshold does not drift. Six bisections of the threshold at code 21 from the sensor, one after another from 0 to 420 us at that crossing, all gave 1945.3 e- in 3 e- bins, and through Cinj it was 1946.1 e- (a scratch deck, the same crossing). The cause is the slot before the second search: the hit train's last test charge is 5x threshold (10000 e-), and its return step 1.5 us later drives `out` 82 mV under its baseline. At the next slot's decision, 10 us after the charge, `out` still sits 0.41 mV low at that crossing (about 31 e-), so the threshold of that slot is raised by about 31 e-. The bench had tuned the nominal channel with 1966 e-, half of the smallest LSB under 2000 e-, but its five-step vth bisection resolved only 0.47 mV (about 33 e-), so the margin at code 16 could fall to a few electrons.

The bench now aims at code 21 (bits 4, 2 and 0 kept, 3 and 1 dropped). It bisects vth in seven steps until code 21 just fires on 2000 e- from the sensor, then in six steps until code 22 does, and sets vth midway, so 2000 e- sits in the middle of the corner's own LSB (1.47 to 1.59 mV of vth). It bisects the threshold at code 21 before the searches and again after the hit train and the control-code search, 230 us later, and prints the difference as `threshold_drift_e` (the `channel_drift` row), and it prints the baseline 10 us after the 5x charge as `train_tail_mv` (the `train_tail` row). The 5x charge's tail is a property of the test charge's return step, which a particle does not make. Just before the next slot's charge the baseline sits 0.13 to 0.60 mV low at the four corners and 0.97 mV low at fs, 1.7 V, 0 C (about 70 e-), so a search must not begin within about 20 us of a large test charge. With the new target every crossing of `make crossings` and every corner gives no error and no drift in 3 e- bins.
