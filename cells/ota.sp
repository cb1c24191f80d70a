* ota: pMOS-input five-transistor OTA

.subckt ota vdda vssa inp inn out tail

* input pair
* Wells on vdda, not on the tail: the body effect lifts the tail node, and more
* so at high vdda, which keeps the output ceiling above the pass gate at fast_hot.
XMp1 diode inp tail vdda sg13_lv_pmos w=6u l=10u ng=1
XMp2 out inn tail vdda sg13_lv_pmos w=6u l=10u ng=1

* nMOS mirror load
* The lv nMOS sets the gain: its Early voltage is only 3 to 4 V at L = 10 um
* in weak inversion, and about 8 V at 40 um. Narrower devices reach 12 V in
* moderate inversion, but then the output leaves saturation above 0.2 V and
* the gain collapses at ss, 85 C, heavy load, where the gate is lowest.
XMn1 diode diode vssa vssa sg13_lv_nmos w=0.5u l=40u ng=1
XMn2 out diode vssa vssa sg13_lv_nmos w=0.5u l=40u ng=1

* wire loads
XCw0 tail vssa cparasitic c=3f
XCw1 diode vssa cparasitic c=2f

.ends ota
