* flowsense bias and precharge rail

.subckt bias IREF PDX PDX_B PRE_B VBN VPRE VDDP VDD VSS
* PRE_B is not used. The output stage is class AB and needs no switching.

* pass the reference to VBN in operation
XMSW IREF PDX VBN VDD sg13_lv_pmos w=2u l=0.13u $ 10 uA with the pin about 0.1 V above VBN

* Steer the reference into a copy of the VBN diode in power-down, so that
* the pin and its net stay at the operating level and VBN starts at once
* on release instead of after the net has been recharged.
XMSD IREF PDX_B VDUMMY VDD sg13_lv_pmos w=2u l=0.13u $ matches XMSW
XMDD VDUMMY VDUMMY VSS VSS sg13_lv_nmos w=1u l=0.13u $ copy of XMB
XMCB VBN PDX VSS VSS sg13_lv_nmos w=1u l=0.13u $ holds VBN at VSS

* make VBN
XMB VBN VBN VSS VSS sg13_lv_nmos w=1u l=0.13u $ one finger of every tail, short to keep VBN light

* Charge CQ to VDD in power-down and share it onto VBN at release. VBN then
* starts near 0.4 V and the reference only has the rest to charge.
XMQC Q PDX_B VDD VDD sg13_lv_pmos w=0.3u l=0.13u $ minimum, charges CQ over the power-down
XMQS Q PDX_B VBN VSS sg13_lv_nmos w=0.3u l=0.13u $ shares within 0.5 ns, short for low leakage
XCQ Q VSS cap_cmim w=5.5u l=5.5u $ 45 fF, lands VBN near its final level (60 mV over at ff_hot)

* Copy the mirror-load branch. MR3 and MPF share a tail copy as M3 and M4 do,
* so MR3 carries ISS/2 and DR sits where D sits at balance.
XMR3 DR DR VDDP VDD sg13_lv_pmos w=4u l=0.75u ng=2 $ copy of M3
XMPF R DR VDDP VDD sg13_lv_pmos w=4u l=0.75u ng=2 $ copy of M4, feeds MRX
XRD DR Y VSS rppd w=0.5u l=37u $ about 19 kohm, sets delta at ISS/2
XMRX R R Y VSS sg13_lv_nmos w=6u l=0.5u ng=2 $ copy of M2 at its own current and source voltage
XMRS Y VDDP YT VSS sg13_lv_nmos w=2u l=0.13u $ copy of the SAE switch, on
XMRT YT VBN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ copy of the tail
XMRI Y VBN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ copy of the idle bias

* compare VPRE with R
XMEA GA VPRE ES VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ 4 um2 each, 2.8 mV sigma on the rail
XMEB GP R ES VSS sg13_lv_nmos w=8u l=0.5u ng=2 $ matches MEA
XMET ES VBN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ 20 uA

* Load each side with a diode and 10 kohm in its source. The output devices
* see the diode's gate voltage plus the resistor's drop, so their current
* grows much faster than the pair's when the pair steers (class AB), while
* the two sides stay matched at balance. The gate nodes stay near 15 kohm.
XMLA GA GA SA VDD sg13_lv_pmos w=4u l=0.25u $ matches MLB
XRSA VDDP SA VSS rppd w=0.5u l=19u $ about 10 kohm
XMLB GP GP SB VDD sg13_lv_pmos w=4u l=0.25u $ 0.25 um for low leakage from VPRE in power-down
XRSB VDDP SB VSS rppd w=0.5u l=19u $ about 10 kohm

* source into VPRE
XMP VPRE GP VDDP VDD sg13_lv_pmos w=12.5u l=0.25u ng=6 $ 75 to 110 uA at balance, 140 to 240 uA steered

* Sink from VPRE through a cascoded mirror fed by MSA. RC lifts the cascode
* gates, so MN sees the drain voltage of MDN whatever VPRE is.
XMSA GC GA VDDP VDD sg13_lv_pmos w=1u l=0.25u $ a quarter of MLA
XRC GC GX VSS rppd w=0.5u l=40u $ about 21 kohm, 0.15 V of cascode bias
XMDC GX GC GY VSS sg13_lv_nmos w=2u l=0.13u $ one finger of MNC
XMDN GY GX VSS VSS sg13_lv_nmos w=2u l=0.13u $ one finger of MN
XMNC VPRE GC NK VSS sg13_lv_nmos w=22u l=0.13u ng=11 $ eleven fingers balance the pass at the rail
XMN NK GX VSS VSS sg13_lv_nmos w=22u l=0.13u ng=11 $ short, the least leakage from VPRE in power-down

* Boost the sink while VPRE is far above R, as at wake-up. MCS sits a PMOS
* gate-source voltage below R and conducts exponentially above it.
XMCR C C R VDD sg13_lv_pmos w=8u l=0.13u $ four times MCS, so the boost idles at 2 to 10 uA in MN
XMIC C VBN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ well under 1 uA out of R
XMBS VPRE PDX BS VDD sg13_lv_pmos w=4u l=0.25u $ opens the boost in power-down
XMCS GX C BS VDD sg13_lv_pmos w=2u l=0.13u $ injects into the sink mirror

* decouple VPRE
XCD VPRE VSS cap_cmim w=37u l=37u $ 2 pF, sets the loop's dominant pole with precharge off

* hold the rail and the output stage off in power-down
XMHV VPRE PDX_B VDD VDD sg13_lv_pmos w=1u l=0.13u $ holds VPRE at VDD against leakage
XMHP GP PDX_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ pass gate to VDD
XMHN GX PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ sink gate to VSS
XMHG GC PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ cascode gate to VSS
XMHK C PDX VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ starts the boost fully on at release
.ends bias
