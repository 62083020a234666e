# Injection switch settles slowly near 0.9 V

The first cut used logic-sized transmission gates (nfet_01v8 0.42/0.15 um, pfet_01v8 0.84/0.15 um). In the injection bench at ss_cold (schematic, 0.6 V step from 1.3 to 0.7 V) the bottom plate took 1.0 ns from 10 to 90 % of the charge and kept a tail of about 1.5 ns. Between about 0.8 and 1.0 V both gate devices are close to threshold at 1.7 V and 0 C: the nfet_01v8 carries a source at 0.8 V or more with its body at vss, and pfet_01v8 needs about 1.1 V of gate drive.

Both gates were widened to 1/0.15 um (NMOS) and 2/0.15 um (PMOS). Their channel charge returns to the bench sources, so the width costs no charge at the input. The same 0.6 V step now rises in 575 ps at ss_cold. A 0.12 V step that ends at 0.78 to 0.88 V is still the slowest case (2.2 ns from 10 to 90 %, 0.2 % short at 5 ns, settled to 1e-9 at 20 ns, all schematic at ss_cold), which is far below the preamplifier's peaking time. You can avoid the slow region by keeping vinj_lo between 0.4 and 0.6 V and setting vinj_hi to vinj_lo plus the step.
