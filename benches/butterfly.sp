* bitcell read butterfly

* The bitlines sit at the precharge rail during a read. This level is an
* estimate until the bias block sets the rail.
.param vrail = {0.72*vdd}

* Feed the supplies and the read condition
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vrail}
vblb blb 0 {vrail}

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
save v(qb_out) v(q_out) v(vdd)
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
