islqcam junction areas of sg13_lv devices drawn with as and ad left at zero
* ------------------------------------------------------------------------------
* junction.sp   drain capacitance with and without junction areas
* ------------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt

* The cells give no as, ad, ps or pd. The kit's sg13_lv subcircuits then
* compute them from w, l and ng, which this deck shows on one drain node: a
* device left at zero must load its drain like one given the kit's areas by
* hand, and clearly more than one given next to none.

.param width=0.3u z1=0.34u
.param area={width*z1} perimeter={2*(width+z1)}

VZERO    zero     0 dc 0.6 ac 1
VGIVEN   given    0 dc 0.6 ac 1
VNONE    none     0 dc 0.6 ac 1

XZERO    zero     0 0 0 sg13_lv_nmos w={width} l=0.13u
XGIVEN   given    0 0 0 sg13_lv_nmos w={width} l=0.13u as={area} ad={area} ps={perimeter} pd={perimeter}
XNONE    none     0 0 0 sg13_lv_nmos w={width} l=0.13u as=1e-18 ad=1e-18 ps=1e-12 pd=1e-12

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let zero_ff  = -imag(i(vzero))  / omega * 1e15
let given_ff = -imag(i(vgiven)) / omega * 1e15
let none_ff  = -imag(i(vnone))  / omega * 1e15
echo "drain_zero_areas_ff = $&zero_ff"
echo "drain_kit_areas_ff = $&given_ff"
echo "drain_no_junction_ff = $&none_ff"
.endc
.end
