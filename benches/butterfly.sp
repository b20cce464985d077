* bitcell read butterfly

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

* Break the loop into two half-cells, each read onto its own bitline
vq q 0 0
vqb qb 0 0
xhalf_a q qb_out blb wl vdd 0 0 bitcell_half
xhalf_b qb q_out bl wl vdd 0 0 bitcell_half

* Place one whole cell on the same lines. It measures nothing, but the
* flow pulls in the half-cell's file only for a bench that instantiates
* the bitcell itself.
xcell bl blb wl vdd 0 0 bitcell

.control
save v(qb_out) v(q_out) v(vdd) v(vpre)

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
op
let vtop = v(vdd)
set sweep_top = "$&vtop"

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
.endc

.end
