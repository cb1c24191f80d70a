* cacrel analog top
* The leaf blocks come from their own files: signoff supplies them to benches,
* and hand runs include cells/all.sp.
.subckt cacrel_analog vdda vssa ibias vref trim0 trim1 trim2 trim3 trim4 range0 range1 probe_clk vprobe
xbias vdda vssa ibias ota_tail cmp_tail gain_tail bias
xota vdda vssa fb vref gate ota_tail ota
xpass vdda vssa gate vprobe fb trim0 trim1 trim2 trim3 trim4 range0 range1 ldo_pass
xprobe vprobe vssa ph_a ph_b probe
xshift vdda vssa ph_a ph_b cmp_tail gain_tail probe_clk shifter

* wiring between the blocks
xw_gate gate vssa cparasitic c=4f
xw_fb fb vssa cparasitic c=3f
xw_vprobe vprobe vssa cparasitic c=15f
xw_pha ph_a vssa cparasitic c=2f
xw_phb ph_b vssa cparasitic c=2f
xw_tail ota_tail vssa cparasitic c=2f
xw_clk probe_clk vssa cparasitic c=3f
.ends cacrel_analog
