* flowsense sense amplifier delay against a held bitline split
.include @HEADER@
.include @NETLIST@

* supplies and reference, as in the whole-macro benches
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 10u
Rref vref iref 10Meg
Ciref iref 0 200f
Vpd pd_src 0 0
Rpd pd_src pd 1k
Rready ready_s vdd 1k

* Hold precharge off, the wordlines low and the data-out register open
Vpre_b pre_b 0 {vdd}
Vwl wl 0 0
Vwsel wsel 0 0
Vstrobe strobe 0 0
Vdclk dclk 0 0
Rd d 0 1k

* Split the bitlines with BL at the rail and BLB below it, the polarity
* that raises SO. The split steps in at the time that the wordline would
* rise and is then held, so the idle pair current steers OUT ahead of SAE
* only as long as it does in a read. A split held from the operating point
* pre-steered OUT and SO half-way before SAE at ss_cold.
.param split=0.05
Vbl bl_src 0 @RAIL@
Rbl bl_src bl 100
Vblb blb_src 0 PWL(0 @RAIL@ @STEP_START@ @RAIL@ @STEP_END@ {@RAIL@-split})
Rblb blb_src blb 100

* SAE ramps with the edge that the control block gives it
Vsae sae_src 0 PWL(0 0 @SAE_START@ 0 @SAE_END@ {vdd})
Rsae sae_src sae 100

* blocks
Xpdc pd clk_off ready_s ready vddp pdx pdx_b hold seq_clk seq_rst_b vdds foot_gate vdd 0 pd_control
Vclk clk_off 0 0
@DECAP@
Xvssa vssa foot_gate 0 array_source
Xbias iref pdx pdx_b pre_b vbn vpre vddp vdd 0 bias
Xcol bl blb wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl wl pre_b pdx_b vpre dw dwb wsel sae vbn so vddp vdd vssa 0 column
Xio d dclk so strobe hold q dw dwb vddp vdd 0 io
Cq q 0 21.42f

@LOADS@

.options method=gear reltol=1e-4 rshunt=1e13 klu

.control
set num_threads=1
op
let rail = v(vpre)
print rail
@RUNS@
echo "stage_sense done"
quit
.endc
.end
