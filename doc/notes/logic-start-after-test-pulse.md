# Search started under a test charge's hit

In the controller bench a search begun 40 ns after the last idle test pulse read a fired first slot for a pixel that does not fire at code 16. The test charge's hit, up to 1.1 us long in the bench's channel, was still high when clear fell at clock 49, and the hit latch, which sets at once when clear falls with hit high, held it to the read. The controller is unchanged, because its slot plan is fixed by the channel's timing. The periphery must start a search only after the pixel's last hit has ended, and the bench waits 2 us after its idle test pulses.
