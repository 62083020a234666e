# Loop gain read as minus one

The first run of the loop bench at tt (schematic) gave a loop gain of exactly -1 at every frequency, with the nodes at tens of megavolts. The sensor's signal source carries `AC 1` for the noise bench, so in both AC runs of the Tian probe it drove 1 A into in and swamped the probe's excitation.

The loop bench sets the sensor source's AC value to zero before it injects. The phase margin then reads 72.6 deg at 4.4 MHz at tt.
