# Preamp source dummies on the gate bar

The first layout drew each row of the folding source XM2 as one multi-finger device whose two end fingers served as dummies. Their strips were on vdda, but their gates stayed on the row's vbp_src bar. LVS (`signoff extract signoff/preamp.toml preamp`) then found 7 pfet_01v8 in the layout against 6 in the schematic, with one extra device between vdda and vbp_src. Only a dummy whose gate, source, drain and body are all on one net is dropped. A dummy with only its source and drain shorted stays in the netlist.

Each row is now drawn as three abutted devices. The end dummies share the row's outer strips but have gate bars of their own, tied to their outer strips on vdda. The shared bar of the first two rows carries the dummy bars at the same places, so the paired rows keep one poly bar for the active fingers. With this change the layout matched at once.
