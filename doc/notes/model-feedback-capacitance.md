# Model feedback capacitance

The closed loop's capacitance (drawn current over j omega times the output) has no flat band: the Krummenacher path pulls it down below about 1 MHz and the amplifier's finite gain above. Reading CF where the transimpedance is at exactly -90 degrees worked without the sensor, but with the 300 fF sensor on `in` the amplifier's lag moved that point down into the Krummenacher band and CF came out at 7.9 fF against 8.6 fF at tt. The bench now subtracts the total input capacitance over the measured open-loop gain and takes the largest value between the Krummenacher corner and the loop's crossover. That gave sensitivities within 2.5% of the transistors at the four corners with the first-cut discriminator and within 2.0% with the reworked one. Subtracting the model's own first-order Krummenacher share as well raised CF by 6 to 8%, because one mirror pole does not describe the transistors' Krummenacher path near 0.5 MHz, so that step is not taken.
