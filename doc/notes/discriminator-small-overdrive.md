# Discriminator delay at 10 mV overdrive

The discriminator's own delay row was first written with inp stepping from 30 mV below vth to 10 mV above it, both inputs fed through 10 kOhm and 1 pF and the trim DAC at mid code. Hit reached half supply 121 to 143 ns after inp crossed vth on the schematic and 143 to 172 ns on the extracted layout (`benches/discriminator_delay.sp`, figure delay_10mv_ns, `signoff sim --schematic` and `signoff run signoff/discriminator.toml`). That is over the 100 ns that the discriminator may take of the fire budget.

The first stage must pull trim_n about 0.6 V before the gain device turns off. At 10 mV the pair steers only about a quarter of a microampere (gm/ID 26 /V at 0.95 uA a side), so trim_n slews slowly. A schematic sweep at fs_hot gave 147 ns at 10 mV, 100 ns at 20 mV, 81 ns at 30 mV and 61 ns at 50 mV of overdrive.

The 100 ns budget belongs to the 1 fC fire row. At the lowest sensitivity (97 mV/fC at ss_cold) 1 fC peaks 65 mV above the 2000 e- threshold, so the row now steps inp 50 mV past vth. The delay is then 54 to 62 ns on the schematic and 64 to 73 ns on the extracted layout. The bench still prints the 10 mV delay. A charge just over threshold decides later, which the 1 us decision window allows.
