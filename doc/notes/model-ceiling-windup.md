# Model ceiling and windup

The first model clipped the amplifier's drive ahead of its dominant pole. Once the drive was clipped the state could only approach the ceiling at the pole's own rate (11 us at tt), so after 4 fC the model's output crept up for microseconds while the transistors peak within about 110 ns. Clipping the state after the pole instead let it wind up to hundreds of volts. The fix feeds whatever the state would swing past the ceiling back into the amplifier node with the full open-loop gain, so the state rises at the small-signal rate, stops at the ceiling and leaves it as soon as the input recovers. With a clip order of 8 this feedback already lowered the amplifier's gain well below the ceiling and slowed the return after 4 fC, so the order is 16, which keeps 0.75 fC flat within 0.01%.
