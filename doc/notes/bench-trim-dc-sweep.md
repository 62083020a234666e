# Trim range from a DC sweep was too slow

The trim bench first found the threshold at codes 0 and 31 by a DC sweep of vth in 0.2 mV steps over the whole channel. In a DC solution the hit latch has no defined state, so ngspice needed dynamic gmin stepping at every point, and one sample had not finished the first sweep after 15 minutes at tt.

The bench now ramps vth by 200 mV in 40 us in a transient at each of the two codes and takes the time at which hit falls. The discriminator's delay shifts both trips by the same small amount, which drops out of the half range.
