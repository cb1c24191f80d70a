* ota: pMOS-input five-transistor OTA

.subckt ota vdda vssa inp inn out tail

* input pair
* Wells on vdda, not on the tail: the body effect lifts the tail node, and more
* so at high vdda, which keeps the output ceiling above the pass gate at fast_hot.
XMp1 diode inp tail vdda sg13_lv_pmos w=6u l=10u ng=1
XMp2 out inn tail vdda sg13_lv_pmos w=6u l=10u ng=1

* nMOS mirror load
* The lv nMOS has an Early voltage of only 3 to 4 V at L = 10 um in
* subthreshold, and it sets the gain. L = 20 um doubles it.
XMn1 diode diode vssa vssa sg13_lv_nmos w=0.5u l=20u ng=1
XMn2 out diode vssa vssa sg13_lv_nmos w=0.5u l=20u ng=1

* wire loads
XCw0 tail vssa cparasitic c=3f
XCw1 diode vssa cparasitic c=2f

.ends ota
