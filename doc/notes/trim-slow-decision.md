# Trim search one code low near threshold

In the sign-off run of the trim bench at tt (schematic, seed 5) the search kept code 5, where the sensor threshold is 1806 e-, although code 6 has a sensor threshold near 1896 e- and the search injects 2000 e-. At code 6 the injected charge is only about 100 e- (2 mV at the preamplifier output) over the threshold. The discriminator then needs more than 0.5 us to decide, and the return step of the injection, which comes 0.5 us after the charge, pulls the output down before hit rises. The sensor bisection has no return step and gives the discriminator up to 1.1 us, so the two thresholds differ in such cases. The same happens in seed 28 (1879 e-). These two samples carry most of the 38.8 e- trimmed sigma at tt; the other 28 give about 25 e-.

Nothing is changed yet, because the dispersion row is met at every corner. The cure is a faster decision near threshold: more transconductance or less capacitance at the first-stage output `trim_n`, whose pole near 1.2 MHz sets the time that a 2 mV overdrive needs. The controller's timing stays as it is.

The controller timing was changed since: inj now falls 0.5 us after hit_q is read, and the search, its check and every threshold bisection share one decision window of 1 us from the charge, so a slow decision near threshold counts the same way in all of them.
