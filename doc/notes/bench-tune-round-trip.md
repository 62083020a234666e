# Global tune and the mismatch round trip

The global tune switches the kit's mismatch off (alterparam MC_MM_SWITCH=0, reset), bisects vth on the mismatch-free channel, then restores the header's own value of MC_MM_SWITCH and carries the tuned vth across a second reset as the parameter vth_v. A reset drops every alter, save and stop made before it, so each bench repeats its saves after the tune.

The round trip leaves a sample's draw as it was. Sample 3 of the trim bench at tt (schematic, `signoff sim signoff/duitra.toml trim --corner tt --schematic`) was run once as it stands and once by hand from the same run folder with the tune replaced by a plain `alterparam vth_v = 0.634491` and one reset, with mismatch never switched off. Both runs searched code 10 and gave 2399.41 e- untrimmed, 1948.24 e- trimmed, a half range of 1207.03 e- and no search error, equal to the last printed digit.

In the same run every one of the 30 samples tuned vth to 0.63449 V, so the tune saw no sample's mismatch. In the nominal benches (fire, hits, channel) the header's value is 0, so the tune there never switches a mismatch draw on.
