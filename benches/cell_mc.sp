* bitcell margins under mismatch

* A read wordline comes from VDDP, about 50 mV under VDD behind the header
.param vwl_read = {vdd-0.05}

* Feed the supplies and the read condition
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}

* Take the rail from the bias block, fed 10 uA through 10 Mohm with
* 200 fF on the reference net, awake and precharging
vref vref 0 {vdd}
iref vref iref 10u
rref vref iref 10meg
cref iref 0 200f
vpdx pdx 0 0
vpdxb pdx_b 0 {vdd}
vpreb pre_b 0 0
xbias iref pdx pdx_b pre_b vbn vpre vdd vdd 0 bias

* Return every cell's source through the array footer
vfoot foot_gate 0 {vdd}
xsource vssa foot_gate 0 array_source

* Break the loop into two half-cells, each read onto its own bitline
vq q 0 0
vqb qb 0 0
xhalf_a q qb_out blb wl vdd vssa 0 bitcell_half
xhalf_b qb q_out bl wl vdd vssa 0 bitcell_half

* Read a stored 0 onto a bitline held at the rail
vwl_read wl_read 0 {vwl_read}
vbl_read bl_read 0 {vdd}
vblb_read blb_read 0 {vdd}
xread bl_read blb_read wl_read vdd vssa 0 bitcell

* Write a 0 into a cell that holds a 1, raising its wordline slowly
vwl_write wl_write 0 0
vbl_write bl_write 0 0
vblb_write blb_write 0 {vdd}
xwrite bl_write blb_write wl_write vdd vssa 0 bitcell

.nodeset v(xwrite.q)={vdd} v(xwrite.qb)=0
.ic v(xread.q)=0 v(xread.qb)={vdd}

.control
save v(qb_out) v(q_out) v(vdd) v(vpre) v(vssa) v(xread.q) v(xread.qb) v(xwrite.q) v(xwrite.qb) i(vbl_read)

* Hold the bitlines at VDD until the bias block has set VPRE, then at VPRE
op
let vrail = v(vpre)
set rail = "$&vrail"
let vsupply = v(vdd)
set supply = "$&vsupply"
print vrail

* Power the bias block down once the rail is read. Its operating point
* needs gmin stepping, which can leave the held cells off their nodesets.
alter vpdx = $supply
alter vpdxb = 0
alter vbl = $rail
alter vblb = $rail
alter vbl_read = $rail
alter vblb_read = $rail
alter vblb_write = $rail
set sweep_top = "$supply"

* Read the stored 0 for 1 ns from its preset state. An operating point
* with the bias block in the deck needs gmin stepping, which can leave the
* read cell metastable whatever its nodeset.
tran 5p 1n
let last = length(time) - 1
let read_ua = -i(vbl_read)[last]*1e6

* Take the read current only from a cell that kept its 0
if v(xread.q)[last] > v(xread.qb)[last]
  let read_ua = 0
end
print read_ua

* Sweep Q into the half-cell that drives QB
dc vq 0 $sweep_top 0.001
set wr_singlescale
set wr_vecnames
wrdata vtc_a.txt v(qb_out)

* Sweep QB into the half-cell that drives Q
dc vqb 0 $sweep_top 0.001
set wr_singlescale
set wr_vecnames
wrdata vtc_b.txt v(q_out)

* Raise the write wordline to 1.5 VDD. A cell that never flips keeps the
* preset level of 10 V, so its margin prints far below zero.
let wl_top = 1.5*$sweep_top
set write_top = "$&wl_top"
dc vwl_write 0 $write_top 0.001
let flip_wl = 10
let held = v(xwrite.q) - v(xwrite.qb)
meas dc flip_wl when held=0 fall=1
let write_margin_mv = ($sweep_top - flip_wl)*1e3
print write_margin_mv
.endc

.end
