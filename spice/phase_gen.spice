* Two-phase non-overlapping clock generator with delayed phases and complements

* Inverter, sized by its caller, in fingers of 5 um at most
.subckt phase_gen_inv in out vdd vss wn=1 wp=2.5 l=0.15
XMN out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} nf={ceil(wn/5)} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} nf={ceil(wp/5)} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_gen_inv

* Two-input NAND
.subckt phase_gen_nand2 a b out vdd vss wn=2 wp=2.5
XMN1 out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMPA out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMPB out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_gen_nand2

* Two-input NOR, its pfets in fingers of 5 um at most
.subckt phase_gen_nor2 a b out vdd vss wn=1 wp=5
XMNA out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMNB out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={ceil(wp/5)} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMP2 out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf={ceil(wp/5)} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_gen_nor2

* Transmission gate, on while en is high
.subckt phase_gen_tg a b en enb vdd vss
XMN a en b vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP a enb b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_gen_tg

* Power-down release: a master-slave flip-flop with d = pd, clocked by the rising edge of clk
* and set by pd. stop is high at once when pd rises, and falls just after the first rising clk edge
* that finds pd low, so the first phase after power-down is phi1 from that edge and full length.
* Its devices are near minimum: its clock load is what toggles in power-down.
.subckt phase_gen_release clk pd stop_out sa vdd vss
xck clk ckb vdd vss phase_gen_inv wn=0.5 wp=1
xckt ckb ck vdd vss phase_gen_inv wn=0.5 wp=1
xpd pd pdb vdd vss phase_gen_inv wn=0.5 wp=1
* master, open while clk is low; pd forces it to the stop state
xmaster_in pd ma ckb ck vdd vss phase_gen_tg
xmaster_nor ma pd mab vdd vss phase_gen_nor2 wn=0.5 wp=1
xmaster_inv mab mfb vdd vss phase_gen_inv wn=0.5 wp=1
xmaster_hold mfb ma ck ckb vdd vss phase_gen_tg
* slave, open while clk is high; pd forces stop high
xslave_in mab sa ck ckb vdd vss phase_gen_tg
xslave_nand sa pdb stop_int vdd vss phase_gen_nand2 wn=0.5 wp=1
xslave_inv stop_int sfb vdd vss phase_gen_inv wn=0.5 wp=1
xslave_hold sfb sa ckb ck vdd vss phase_gen_tg
* fan-out 4 buffer: stop drives both input NORs
xstop_a stop_int stop_a vdd vss phase_gen_inv wn=0.5 wp=1.25
xstop_b stop_a stop_out vdd vss phase_gen_inv wn=2 wp=5
.ends phase_gen_release

* Output driver pair
* inb is low while the phase is asserted. out goes through three stages and outb through two,
* and the shorter path starts from a smaller stage so that both cross within 0.5 ns.
.subckt phase_gen_drive inb out outb vdd vss wo=16 wob=10
* fan-out 4 taper, pfet 2.5 times the nfet for equal edges
xa inb a vdd vss phase_gen_inv wn={wo/16} wp={2.5*wo/16}
xb a b vdd vss phase_gen_inv wn={wo/4} wp={2.5*wo/4}
* wo=16 gives 1.5 ns edges into 3 pF at ss_cold against a 3 ns limit
xc b out vdd vss phase_gen_inv wn={wo} wp={2.5*wo}
* fan-out 8 first stage, one inversion fewer
xbb inb bb vdd vss phase_gen_inv wn={wob/8} wp={2.5*wob/8}
xcb bb outb vdd vss phase_gen_inv wn={wob} wp={2.5*wob}
.ends phase_gen_drive

* Delay line
* Each stage drives the next one's long gate. The delay goes roughly with l squared and spreads
* 2.4 times from ff_cold to ss_hot.
.subckt phase_gen_delay in out vdd vss l=2
x1 in d1 vdd vss phase_gen_inv wn=0.5 wp=1.25 l={l}
x2 d1 d2 vdd vss phase_gen_inv wn=0.5 wp=1.25 l={l}
x3 d2 d3 vdd vss phase_gen_inv wn=0.5 wp=1.25 l={l}
x4 d3 out vdd vss phase_gen_inv wn=0.5 wp=1.25 l={l}
.ends phase_gen_delay

.subckt phase_gen clk pd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss

* Power-down: stop is set by pd at once and released by the first rising clk edge after pd falls.
* release_state is the slave latch's node, high while running. It is a net of this cell so that a
* bench's nodeset can start the flip-flop running, as a filter that has run for a while would be.
xrelease clk pd stop release_state vdd vss phase_gen_release

* Clock input, gated by stop: in power-down clkb and clkt both stay low, so both NANDs hold their
* phases off and nothing behind the input toggles
* small first stage, so the 5 ns bench edge costs little crowbar current; the NOR's series pfets
* are twice the inverter's
xin clk stop clkb vdd vss phase_gen_nor2 wn=1 wp=5
* drives one NAND input
xbuf clkb stop clkt vdd vss phase_gen_nor2 wn=2 wp=10

* Cross-coupled gating
* Each phase waits for the other side's delayed phase to fall, read at its loaded complement
* output so that a heavier wiring load only widens the gap. The hold line adds the margin.
* l=2.1 for a gap of 7.6 ns at ff_cold and 17.4 ns at ss_hot, drawn and extracted
xhold1 phi2db release1 vdd vss phase_gen_delay l=2.1
xhold2 phi1db release2 vdd vss phase_gen_delay l=2.1
* wn=2 for the two nfets in series
xgate1 clkt release1 q1b vdd vss phase_gen_nand2 wn=2 wp=2.5
xgate2 clkb release2 q2b vdd vss phase_gen_nand2 wn=2 wp=2.5

* Early phases
* wo=16 for 3 pF, wob=10 for 2 pF
xdrive1 q1b phi1 phi1b vdd vss phase_gen_drive wo=16 wob=10
xdrive2 q2b phi2 phi2b vdd vss phase_gen_drive wo=16 wob=10

* Delayed phases
* Both edges are delayed, so phid also rises after phi.
* l=1.8 for 5.7 ns at ff_cold and 13.5 ns at ss_hot drawn and extracted, inside 5 to 15 ns; the
* wiring of the drawn cell slows the long-gate stages by half again against the schematic
xdelay1 q1b q1db vdd vss phase_gen_delay l=1.8
xdelay2 q2b q2db vdd vss phase_gen_delay l=1.8
* wo=wob=10 for 2 pF each
xdrived1 q1db phi1d phi1db vdd vss phase_gen_drive wo=10 wob=10
xdrived2 q2db phi2d phi2db vdd vss phase_gen_drive wo=10 wob=10

.ends phase_gen
