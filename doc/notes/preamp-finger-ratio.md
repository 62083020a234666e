# Preamp folding source ratio

The folding source was first drawn as one pfet of 17/2 mirrored from a 0.5/2 bias unit, a ratio of 34 by width. At tt it carried 1.7 uA instead of 8.2 uA (deck op_tt.sp, schematic), because the narrow unit has a much lower threshold in the kit's models than the wide device. The folding source is therefore drawn as fingers of exactly the unit width (0.5 um, nf = 38), which gives 8.6 uA at tt and 8.4 to 8.6 uA at ss_cold and ff_hot.

The folded sink and the follower sink were tried as nfet_01v8 with nf = 8 and nf = 6 at a finger width of 0.5 um. At the same bias the nf = 8 device carried less current than the nf = 6 device (0.85 against 1.08 uA, deck nf2.sp, tt, schematic), so these sinks are repeated instances of the bias unit instead.
