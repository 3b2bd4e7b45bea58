* Constant-gm bias reference with start-up and power-down, bias voltages for the OTAs

.subckt bias_ref vbn vbp vcn vcp pd vdd vss

* beta multiplier core, 5 uA a branch
xcore_a vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ also the tail's diode, 3.5:23
xcore_b pgate vbn degen vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=4 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ K = 4
xrcore degen vss vss sky130_fd_pr__res_high_po w=0.35 l=12.63 $ sets 5.4 uA at tt with the core and mirrors in fingers as drawn, for OTA settling at ss_cold with margin
xmirror_a vbn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmirror_b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vcn, one resistor drop above a diode at the OTA cascode's density
xfeed_cn vcn pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdiode_cn vcn vcn drop_cn vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ the OTA cascode's density, 10 um at 5 uA against 12 um at 5.8 uA
xrdrop_cn drop_cn vss vss sky130_fd_pr__res_high_po w=0.35 l=33 $ 0.17 V at tt for the OTA mirror's vds

* vcp, one resistor drop below a diode at the OTA cascode's density
xrdrop_cp vdd drop_cp vss sky130_fd_pr__res_high_po w=0.35 l=33 $ 0.16 V at tt for the OTA sources' vsd, the rest of the headroom to the cascode
xdiode_cp vcp vcp drop_cp vdd sky130_fd_pr__pfet_01v8 w=73 l=1.2 nf=10 ad=21.17 as=21.17 pd=146.58 ps=146.58 $ near the OTA cascode's density and length (96 um at 5.8 uA); 73 um in 7.3 um fingers gives the vcp of one 83 um finger, 0.583 V at tt
xsink_cp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* vbp, diode of the folding sources
xdiode_bp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=25.2 l=1.5 nf=3 ad=7.308 as=7.308 pd=50.98 ps=50.98 $ about 27/136 of the OTA source, whose 0.15 V of vsd costs it 12% against this diode; 25.2 um in 8.4 um fingers gives the vbp of one 27 um finger, 0.712 V at tt
xsink_bp vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* start-up, pulls pgate down while vbn is low
* Four long devices in series keep the pull-up at 0.15 to 0.56 uA over the corners, where a
* single one drew 2.1 uA at ff_cold.
xstart_cut up_0 pd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-up in power-down; on, it adds 1/20 of one long device
xstart_up1 up_1 vss up_0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_up2 up_2 vss up_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_up3 up_3 vss up_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_up4 kick vss up_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstart_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstart_kick pgate kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstart_off kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the kick off in power-down, where pgate and vbn are clamped apart

* power-down, pd high: every bias line to the rail that turns its devices off, so the core, the
* OTAs and the start-up carry no current. The clamps are longer than minimum so that they leak
* little into the bias lines in operation; the power-down bench times how fast they act.
xpd_inv_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd_inv_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_bn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_cn vcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pgate pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_bp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_cp vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bias_ref
