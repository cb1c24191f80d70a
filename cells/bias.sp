* bias: cascoded mirror from the 1 uA bench current

.subckt bias vdda vssa ibias ota_tail cmp_tail gain_tail

* nMOS reference and its 1/4 copies, self-cascoded
* Each leg is a long unit under a wide cascode on the same gate, so the units
* see equal drain voltages and the copies track the 1 uA despite their short
* Early voltage (about 3 V at L = 4 um in subthreshold).
XMn0a nref0 ibias vssa vssa sg13_lv_nmos w=0.5u l=8u ng=1
XMn0b nref0 ibias vssa vssa sg13_lv_nmos w=0.5u l=8u ng=1
XMn0c nref0 ibias vssa vssa sg13_lv_nmos w=0.5u l=8u ng=1
XMn0d nref0 ibias vssa vssa sg13_lv_nmos w=0.5u l=8u ng=1
XMk0a ibias ibias nref0 vssa sg13_lv_nmos w=2u l=1u ng=1
XMk0b ibias ibias nref0 vssa sg13_lv_nmos w=2u l=1u ng=1
XMk0c ibias ibias nref0 vssa sg13_lv_nmos w=2u l=1u ng=1
XMk0d ibias ibias nref0 vssa sg13_lv_nmos w=2u l=1u ng=1
XMn1 nref1 ibias vssa vssa sg13_lv_nmos w=0.5u l=8u ng=1
XMk1 pgate ibias nref1 vssa sg13_lv_nmos w=2u l=1u ng=1
XMn2 nref2 ibias vssa vssa sg13_lv_nmos w=0.5u l=8u ng=1
XMk2 pcas ibias nref2 vssa sg13_lv_nmos w=2u l=1u ng=1

* pMOS reference, low-voltage cascode
XMp0 pref pgate vdda vdda sg13_lv_pmos w=1u l=4u ng=1
XMc0 pgate pcas pref vdda sg13_lv_pmos w=1u l=1u ng=1
* pcas diode: its Vsg exceeds the cascode's by about 0.2 V, which is the
* drain margin left to the mirror devices (0.2 V at ss, -20 C, 1.08 V).
XMb0 pcas pcas vdda vdda sg13_lv_pmos w=0.5u l=10u ng=1

* OTA tail, 0.25 uA
* No cascode here: at slow_cold the tail node sits near 0.9 V and leaves
* about 0.18 V across this device, too little for two.
XMp1 ota_tail pgate vdda vdda sg13_lv_pmos w=1u l=4u ng=1

* comparator tail, 0.5 uA
XMp2a cmp_x pgate vdda vdda sg13_lv_pmos w=1u l=4u ng=1
XMp2b cmp_x pgate vdda vdda sg13_lv_pmos w=1u l=4u ng=1
XMc2a cmp_tail pcas cmp_x vdda sg13_lv_pmos w=1u l=1u ng=1
XMc2b cmp_tail pcas cmp_x vdda sg13_lv_pmos w=1u l=1u ng=1

* gain-stage load, 0.25 uA
XMp3 gain_x pgate vdda vdda sg13_lv_pmos w=1u l=4u ng=1
XMc3 gain_tail pcas gain_x vdda sg13_lv_pmos w=1u l=1u ng=1

* wire loads
XCw0 ibias vssa cparasitic c=3f
XCw1 pgate vssa cparasitic c=5f
XCw2 pcas vssa cparasitic c=4f
XCw3 pref vssa cparasitic c=1f
XCw6 nref0 vssa cparasitic c=1f
XCw7 nref1 vssa cparasitic c=1f
XCw8 nref2 vssa cparasitic c=1f
XCw4 cmp_x vssa cparasitic c=1f
XCw5 gain_x vssa cparasitic c=1f

.ends bias
