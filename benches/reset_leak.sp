* reset_leak: leakage of the open reset switches of the first integrator
* ==========================================================================
* reset_leak.sp    open reset switches and the offset they cause
* ==========================================================================

* Each open switch is a copy of the one in sc_integrator1, held open as
* reset holds it, with its ends at the loop's levels from the bias block:
* the summing nodes at cmi with 4 mV between them, and the outputs at cmo
* with the x1 peak of 0.4 V between them.

* gmin puts 1 pS across every junction, more than the channel leakage of
* these switches, so it is lowered here.
.options gmin=1e-16

.param summing_split = 4m
.param output_split  = 0.4
.param half_tail     = 60u

* --------------------------------------------------------------------------
* Supply and bias
* --------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
ibench   ibias  0      10u
rbench   ibias  0      1meg
xbias    ibias ibias1 ibias2 cmi cmo vdd 0 bias

* --------------------------------------------------------------------------
* Open switches, each end fed through its own ammeter
* --------------------------------------------------------------------------
bsump    sump_s 0      v = v(cmi) + summing_split/2
bsumn    sumn_s 0      v = v(cmi) - summing_split/2
vsump    sump_s sump   0
vsumn    sumn_s sumn   0
* replica of circuits/sc_integrator1.spice xreset_in
xreset_in  sump sumn 0 vdd vdd 0 tgate wn=2 wp=4
* replica of circuits/sc_integrator1.spice xreset_cmp
xreset_cmp sump cmi  0 vdd vdd 0 tgate wn=2 wp=4
* replica of circuits/sc_integrator1.spice xreset_cmn
xreset_cmn sumn cmi  0 vdd vdd 0 tgate wn=2 wp=4

boutp    outp_s 0      v = v(cmo) + output_split/2
boutn    outn_s 0      v = v(cmo) - output_split/2
voutp    outp_s outp   0
voutn    outn_s outn   0
* replica of circuits/sc_integrator1.spice xreset_out
xreset_out outp outn 0 vdd vdd 0 tgate wn=8 wp=16

* --------------------------------------------------------------------------
* Input device of ota1 at half the tail current, for gm1
* --------------------------------------------------------------------------
* replica of circuits/ota1.spice xmin1
xpair    pair_d pair_d vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=4 as=69.6 ad=69.6 ps=480.6 pd=480.6
ipair    pair_d 0      {half_tail}

.control
set num_threads=1
op

* Current drawn out of the p side minus that out of the n side. Only this
* difference moves the differential charge; the rest is common mode.
let summing_leak = i(vsump) - i(vsumn)
let output_leak = i(voutp) - i(voutn)
let summing_common = i(vsump) + i(vsumn)
let gm = @m.xpair.msky130_fd_pr__pfet_01v8_lvt[gm]

* Summing-node leak against the charge of Cs1 per cycle, and output leak
* against the gm that ota1 must supply it with
let sample_cap = 2e-12
let clock_rate = 2e6
let summing_offset = summing_leak/(sample_cap*clock_rate)
let output_offset = output_leak/gm

let cmi_v = v(cmi)
let cmo_v = v(cmo)
let summing_pa = summing_leak*1e12
let output_pa = output_leak*1e12
let common_pa = summing_common*1e12
let gm_ms = gm*1e3
let summing_uv = summing_offset*1e6
let output_uv = output_offset*1e6
echo "cmi $&cmi_v V, cmo $&cmo_v V, gm1 $&gm_ms mS"
echo "summing nodes draw $&common_pa pA together"
echo "summing_leak_pa = $&summing_pa"
echo "output_leak_pa = $&output_pa"
echo "summing_offset_uv = $&summing_uv"
echo "output_offset_uv = $&output_uv"
.endc

.end
