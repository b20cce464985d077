* flowsense access control

* Edge-triggered register, master open while CK is low. Q is the slave's
* storage node and QB its driven output.
.subckt control_register D Q QB CK CKB VDDP VDD VSS

* buffer the pin
XPI n0 D VDDP VDD sg13_lv_pmos w=0.3u l=0.5u $ long channel delays the data for hold margin
XNI n0 D VSS VSS sg13_lv_nmos w=0.15u l=0.5u $ long channel delays the data for hold margin

* sample in the master
XNM1 n0 CKB m1 VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum pass device
XPM1 n0 CK m1 VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum pass device
XPM2 m2 m1 VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ drives the slave pass gate and its load
XNM2 m2 m1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ half the PMOS
XPM3 pm m2 VDDP VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XPM4 m1 CKB pm VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XNM4 m1 CK nm VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XNM3 nm m2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum

* pass to the slave
XNS1 m2 CK Q VSS sg13_lv_nmos w=0.3u l=0.13u $ pass device, wide enough for a fast clock-to-output
XPS1 m2 CKB Q VDD sg13_lv_pmos w=0.3u l=0.13u $ pass device, wide enough for a fast clock-to-output
XPS2 QB Q VDDP VDD sg13_lv_pmos w=0.8u l=0.13u $ drives the keeper and up to five gates outside
XNS2 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ pulls QB down for a rising AR
XPS3 ps QB VDDP VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XPS4 Q CK ps VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XNS4 Q CKB ns VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XNS3 ns QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
.ends control_register

* Non-inverting delay stage. The long-channel inverter sets the delay and the
* short one squares its slow edge.
.subckt control_delay IN OUT VDDP VDD VSS length=1u
XP1 mid IN VDDP VDD sg13_lv_pmos w=0.3u l={length} $ twice the NMOS, so the line clears about as fast as it fires
XN1 mid IN VSS VSS sg13_lv_nmos w=0.15u l={length} $ minimum width, the channel length sets the rising-edge delay
XP2 OUT mid VDDP VDD sg13_lv_pmos w=1u l=0.13u $ squares the slow edge into the next stage and three gates
XN2 OUT mid VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ half the PMOS
.ends control_delay

.subckt control CLK CE WE A0 A1 A2 A3 BE0 BE1 READY HOLD PDX AR0 AR1 AR2 AR3
+ WLEN SAE STROBE PRE_B WSEL0 WSEL1 DCLK VDDP VDD VSS

* buffer the clock
XPC1 CKB CLK VDDP VDD sg13_lv_pmos w=3u l=0.13u $ recharges CKB for the master in the low phase
XNC1 CKB CLK VSS VSS sg13_lv_nmos w=3u l=0.13u $ the rising edge of CLK: eight register phases and the DCLK driver
XPC2 CK CKB VDDP VDD sg13_lv_pmos w=4u l=0.13u $ the rising edge of CK: eight register phases and the start gate
XNC2 CK CKB VSS VSS sg13_lv_nmos w=1u l=0.13u $ the falling edge of CK times nothing

* drive the data-in clock
XPD DCLK CKB VDDP VDD sg13_lv_pmos w=6u l=0.13u $ 16 data-in registers and wire in about 50 ps, for hold margin
XND DCLK CKB VSS VSS sg13_lv_nmos w=2u l=0.13u $ the falling edge of DCLK times nothing

* sample CE and READY
XPA1 acc_n CE VDDP VDD sg13_lv_pmos w=0.3u l=0.5u $ long channel like the register input stage
XPA2 acc_n READY VDDP VDD sg13_lv_pmos w=0.3u l=0.5u $ long channel like the register input stage
XNA1 acc_n CE na VSS sg13_lv_nmos w=0.3u l=0.5u $ stacked, twice the register input stage
XNA2 na READY VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ stacked, twice the register input stage
XNA3 acc_n CKB acc_m VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum pass device
XPA3 acc_n CK acc_m VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum pass device
XPA4 acc acc_m VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ drives the start gate and the keeper
XNA4 acc acc_m VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum
XPA5 pa acc VDDP VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XPA6 acc_m CKB pa VDD sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum
XNA6 acc_m CK nb VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum
XNA5 nb acc VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum

* register WE, BE and A
Xwe WE we_q we_qb CK CKB VDDP VDD VSS control_register
Xbe0 BE0 be0_q be0_qb CK CKB VDDP VDD VSS control_register
Xbe1 BE1 be1_q be1_qb CK CKB VDDP VDD VSS control_register
Xa0 A0 a0_q a0_qb CK CKB VDDP VDD VSS control_register
Xa1 A1 a1_q a1_qb CK CKB VDDP VDD VSS control_register
Xa2 A2 a2_q a2_qb CK CKB VDDP VDD VSS control_register
Xa3 A3 a3_q a3_qb CK CKB VDDP VDD VSS control_register

* drive the registered address
XPR0 AR0 a0_qb VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ decoder inputs and wire in about 50 ps
XNR0 AR0 a0_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ decoder inputs and wire in about 50 ps
XPR1 AR1 a1_qb VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ decoder inputs and wire in about 50 ps
XNR1 AR1 a1_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ decoder inputs and wire in about 50 ps
XPR2 AR2 a2_qb VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ decoder inputs and wire in about 50 ps
XNR2 AR2 a2_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ decoder inputs and wire in about 50 ps
XPR3 AR3 a3_qb VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ decoder inputs and wire in about 50 ps
XNR3 AR3 a3_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ decoder inputs and wire in about 50 ps

* Open a start window on the rising edge only. The window lasts as long as
* the slow inverter takes to pull edge_b down, so the falling edge of CLK
* and a long high phase both do nothing.
XPE edge_b CK VDDP VDD sg13_lv_pmos w=0.15u l=0.13u $ minimum, only recharges while CLK is low
XNE edge_b CK VSS VSS sg13_lv_nmos w=0.15u l=1.5u $ long channel sets the window
XPS1 set_b CK VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ small, recharges in the low phase
XPS2 set_b edge_b VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ small, ends the window
XPS3 set_b acc VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ small, recharges in the low phase
XNS1 set_b CK ns1 VSS sg13_lv_nmos w=1u l=0.13u $ three in series, wide for a fast start
XNS2 ns1 edge_b ns2 VSS sg13_lv_nmos w=1u l=0.13u $ three in series, wide for a fast start
XNS3 ns2 acc VSS VSS sg13_lv_nmos w=1u l=0.13u $ three in series, wide for a fast start

* hold the access until its end tap
XPG1 go set_b VDDP VDD sg13_lv_pmos w=1u l=0.13u $ fast start into the first delay stage
XPG2 go go_b VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ keeps go up, small
XNG1 go set_b ng1 VSS sg13_lv_nmos w=0.6u l=0.13u $ two in series
XNG2 ng1 go_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ two in series
XPG3 go_b go VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ small, the end needs no speed
XPG4 go_b end_b VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ small, the end needs no speed
XNG3 go_b go ng3 VSS sg13_lv_nmos w=0.6u l=0.13u $ two in series, latch the start within the window
XNG4 ng3 end_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ two in series, latch the start within the window

* Time the access from one delay line. Each tap is set by the channel length
* of its own stage: tap_wl sets WLEN, the two tap_sae stages the WL-to-SAE
* time, tap_strobe SAE to STROBE, tap_read the read end after STROBE and
* tap_write the write end. SAE fires at 156 mV of split or more at ss_cold,
* where the split is least, and a read ends one minimum stage after STROBE,
* so the low bitline swings less and VPRE has less to recover. STROBE then
* waits about 1.1 ns at ss_cold, so SO reaches the data-out register some
* 0.58 ns ahead of it where the register needs 0.3 ns. With only the two
* 1.2 um stages the read-path model's slice left SO under 0.03 ns of margin
* at ss_cold. The extra delay comes from two short stages, because whole-
* macro runs stopped with 'timestep too small' with one stage at
* L = 2.4 um, with two at 1.6 um and with three at 1.2 um.
* The write end moved out by a stage of its own, because an earlier SAE
* shortens every later tap.
Xtap_wl go tap_wl VDDP VDD VSS control_delay length=0.13u
Xtap_sae1 tap_wl sae_mid VDDP VDD VSS control_delay length=0.5u
Xtap_sae2 sae_mid tap_sae VDDP VDD VSS control_delay length=0.5u
Xtap_strobe1 tap_sae strobe_mid1 VDDP VDD VSS control_delay length=1.2u
Xtap_strobe2 strobe_mid1 strobe_mid2 VDDP VDD VSS control_delay length=1.2u
Xtap_strobe3 strobe_mid2 strobe_mid3 VDDP VDD VSS control_delay length=0.5u
Xtap_strobe4 strobe_mid3 tap_strobe VDDP VDD VSS control_delay length=0.5u
Xtap_read tap_strobe tap_read VDDP VDD VSS control_delay length=0.13u
Xtap_write tap_read tap_write VDDP VDD VSS control_delay length=0.5u

* End at the tap that WE selects, or at once while HOLD is high
XPE1 pe1 we_qb VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ three in series, rises only while the line clears
XPE2 pe1 tap_read VDDP VDD sg13_lv_pmos w=0.6u l=0.13u $ three in series, rises only while the line clears
XPE3 pe2 we_q pe1 VDD sg13_lv_pmos w=0.6u l=0.13u $ three in series, rises only while the line clears
XPE4 pe2 tap_write pe1 VDD sg13_lv_pmos w=0.6u l=0.13u $ three in series, rises only while the line clears
XPE5 end_b HOLD pe2 VDD sg13_lv_pmos w=0.6u l=0.13u $ three in series, rises only while the line clears
XNE1 end_b we_qb ne1 VSS sg13_lv_nmos w=2u l=0.13u $ two in series pull four gates down fast
XNE2 ne1 tap_read VSS VSS sg13_lv_nmos w=2u l=0.13u $ two in series pull four gates down fast
XNE3 end_b we_q ne2 VSS sg13_lv_nmos w=2u l=0.13u $ two in series pull four gates down fast
XNE4 ne2 tap_write VSS VSS sg13_lv_nmos w=2u l=0.13u $ two in series pull four gates down fast
XNE5 end_b HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ HOLD is static

* drive WLEN
XPW1 wlen_b tap_wl VDDP VDD sg13_lv_pmos w=2u l=0.13u $ ends the pulse quickly
XPW2 wlen_b end_b VDDP VDD sg13_lv_pmos w=2u l=0.13u $ ends the pulse quickly
XNW1 wlen_b tap_wl nw1 VSS sg13_lv_nmos w=2u l=0.13u $ two in series drive the output stage
XNW2 nw1 end_b VSS VSS sg13_lv_nmos w=2u l=0.13u $ two in series drive the output stage
XPW3 WLEN wlen_b VDDP VDD sg13_lv_pmos w=4u l=0.13u $ decoder, wire and four gates here, about 45 fF
XNW3 WLEN wlen_b VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ ends the pulse quickly
XNW4 WLEN HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u $ clamp while HOLD is high

* drive SAE on reads
XPA7 sae_b tap_sae VDDP VDD sg13_lv_pmos w=2.5u l=0.13u $ ends the pulse quickly
XPA8 sae_b end_b VDDP VDD sg13_lv_pmos w=2.5u l=0.13u $ ends the pulse quickly
XPA9 sae_b we_qb VDDP VDD sg13_lv_pmos w=2.5u l=0.13u $ ends the pulse quickly
XNA7 sae_b tap_sae na7 VSS sg13_lv_nmos w=2u l=0.13u $ three in series drive the output stage
XNA8 na7 end_b na8 VSS sg13_lv_nmos w=2u l=0.13u $ three in series drive the output stage
XNA9 na8 we_qb VSS VSS sg13_lv_nmos w=2u l=0.13u $ three in series drive the output stage
XPA10 SAE sae_b VDDP VDD sg13_lv_pmos w=8u l=0.13u $ 16 tail switches, mirror shorts and wire, about 100 fF
XNA10 SAE sae_b VSS VSS sg13_lv_nmos w=3u l=0.13u $ ends the pulse quickly
XNA11 SAE HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u $ clamp while HOLD is high

* Drive STROBE on reads. The data-out registers load on its rising edge, so
* it starts at tap_strobe while SAE still holds the outputs, and ends only
* when the line clears, which keeps it wide at ss_cold. Ending it at a later
* tap would leave a runt, since a read ends one short stage after tap_strobe.
XPO1 strobe_open HOLD VDDP VDD sg13_lv_pmos w=0.3u l=0.13u $ one gate load, HOLD is static
XNO1 strobe_open HOLD VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, HOLD is static
XPT1 strobe_b tap_strobe VDDP VDD sg13_lv_pmos w=1u l=0.13u $ ends the pulse quickly
XPT2 strobe_b strobe_open VDDP VDD sg13_lv_pmos w=1u l=0.13u $ ends the pulse quickly
XPT3 strobe_b we_qb VDDP VDD sg13_lv_pmos w=1u l=0.13u $ ends the pulse quickly
XNT1 strobe_b tap_strobe nt1 VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XNT2 nt1 strobe_open nt2 VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XNT3 nt2 we_qb VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XPT4 STROBE strobe_b VDDP VDD sg13_lv_pmos w=5u l=0.13u $ 16 data-out registers and wire in about 50 ps
XNT4 STROBE strobe_b VSS VSS sg13_lv_nmos w=2u l=0.13u $ ends the pulse quickly
XNT5 STROBE HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u $ clamp while HOLD is high

* drive the byte write selects
XPB1 wsel0_b WLEN VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ ends the pulse quickly
XPB2 wsel0_b we_q VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ ends the pulse quickly
XPB3 wsel0_b be0_q VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ ends the pulse quickly
XNB1 wsel0_b WLEN nb1 VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XNB2 nb1 we_q nb2 VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XNB3 nb2 be0_q VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XPB4 WSEL0 wsel0_b VDDP VDD sg13_lv_pmos w=4u l=0.13u $ eight write drivers and wire in about 50 ps
XNB4 WSEL0 wsel0_b VSS VSS sg13_lv_nmos w=2u l=0.13u $ ends the pulse quickly
XNB9 WSEL0 HOLD VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ clamp while HOLD is high
XPB5 wsel1_b WLEN VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ ends the pulse quickly
XPB6 wsel1_b we_q VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ ends the pulse quickly
XPB7 wsel1_b be1_q VDDP VDD sg13_lv_pmos w=1.5u l=0.13u $ ends the pulse quickly
XNB5 wsel1_b WLEN nb5 VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XNB6 nb5 we_q nb6 VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XNB7 nb6 be1_q VSS VSS sg13_lv_nmos w=1.5u l=0.13u $ three in series drive the output stage
XPB8 WSEL1 wsel1_b VDDP VDD sg13_lv_pmos w=4u l=0.13u $ eight write drivers and wire in about 50 ps
XNB8 WSEL1 wsel1_b VSS VSS sg13_lv_nmos w=2u l=0.13u $ ends the pulse quickly
XNB10 WSEL1 HOLD VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ clamp while HOLD is high

* Drive PRE_B from VDD. A collapsed VDDP leaves WLEN and SAE low, and PDX
* alone then holds PRE_B high.
XPP1 pp1 PDX VDD VDD sg13_lv_pmos w=5u l=0.13u $ three in series, wide so the pulse ends inside 3 ns at ss_cold
XPP2 pp2 SAE pp1 VDD sg13_lv_pmos w=5u l=0.13u $ three in series, wide so the pulse ends inside 3 ns at ss_cold
XPP3 pre WLEN pp2 VDD sg13_lv_pmos w=5u l=0.13u $ three in series, wide so the pulse ends inside 3 ns at ss_cold
XNP1 pre WLEN VSS VSS sg13_lv_nmos w=2u l=0.13u $ ends the precharge ahead of the wordline
XNP2 pre SAE VSS VSS sg13_lv_nmos w=1u l=0.13u $ SAE rises after WLEN, small
XNP3 pre PDX VSS VSS sg13_lv_nmos w=1u l=0.13u $ raises PRE_B within 0.1 ns of PDX, ahead of the VDDP collapse
XPP4 PRE_B pre VDD VDD sg13_lv_pmos w=10u l=0.13u $ 48 precharge gates and wire, about 100 fF, ahead of the wordline
XNP4 PRE_B pre VSS VSS sg13_lv_nmos w=4u l=0.13u $ starts the precharge inside 3 ns at ss_cold
.ends control
