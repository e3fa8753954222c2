.subckt replica vcm nbias ncas pbias pcas vbn vbp hgn hgp hcm hmn hmp htn htp start vdd vss
* a 4/26 copy of one prop_fc half, always on; its cascode gates and sink gate are the levels
* that the opamp is held at while it is off

* BOOSTER REFERENCES
xrefs nbias ncas pbias pcas vbn vbp vdd vss replica_refs

* HALF CIRCUIT
xhalf vcm nbias pbias hgn hgp hcm xr fr ro vdd vss replica_half

* REPLICA LOOPS
xan xr hgn vbn hmn htn pbias vdd vss replica_amp_n
xap fr hgp vbp hmp htp nbias vdd vss replica_amp_p
xacm ro hcm vcm nbias vdd vss replica_amp_cm

* START DETECTOR
* high until ncas is up after power-up or standby
xsl start vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA
xss start ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outruns the load above 0.7 V

* HOLD CAPACITORS
* about 2 pF of MIM each, the PMOS level to vdd so that it follows the supply
* The cascode gates take their sources' swing at every wake, and the replica loops need tens of ns
* to return it, so each cascode line also carries about 20 pF of MOS gate, which keeps the kick near
* 3 mV where it was 25 mV.
xchn hgn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcgn vss hgn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=25
xchp hgp vdd sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xcgp vdd hgp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=25
xchc hcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* The sinks kick cmc down at every wake while it is still tied to hcm, so hcm carries MOS gate too.
xcgc vss hcm vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=25

.ends replica

.subckt replica_amp_n sense out ref dref tail pbias vdd vss
* a third of one boost_n half at the same current density, so that both have the same systematic offset
* tail: the main tails are held at it while off
xtl tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=2
* Pair and mirror are three by three fingers of the booster's own size, three in series in each of
* three branches: the same current at nine times the area, so that their offset is a third of one
* finger's. With single fingers the held NMOS cascode source sat up to 11 mV off vbn over mismatch.
xp1a p1d ref tail vdd replica_amp_n_pair
xp1b p1d ref tail vdd replica_amp_n_pair
xp1c p1d ref tail vdd replica_amp_n_pair
xp2a p2d sense tail vdd replica_amp_n_pair
xp2b p2d sense tail vdd replica_amp_n_pair
xp2c p2d sense tail vdd replica_amp_n_pair
xm1a m1d dref vss replica_amp_n_mirror
xm1b m1d dref vss replica_amp_n_mirror
xm1c m1d dref vss replica_amp_n_mirror
xm2a m2d dref vss replica_amp_n_mirror
xm2b m2d dref vss replica_amp_n_mirror
xm2c m2d dref vss replica_amp_n_mirror
* the booster's drain switches, always on
xq1 dref vss p1d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 out vss p2d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr1 dref vdd m1d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 out vdd m2d vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends replica_amp_n

.subckt replica_amp_p sense out ref dref tail nbias vdd vss
* a quarter of one boost_p half at the same current density
xtl tail nbias foot vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfs foot vdd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair and mirror three by three, as in replica_amp_n
xn1a n1d ref tail vss replica_amp_p_pair
xn1b n1d ref tail vss replica_amp_p_pair
xn1c n1d ref tail vss replica_amp_p_pair
xn2a n2d sense tail vss replica_amp_p_pair
xn2b n2d sense tail vss replica_amp_p_pair
xn2c n2d sense tail vss replica_amp_p_pair
xm1a m1d dref vdd replica_amp_p_mirror
xm1b m1d dref vdd replica_amp_p_mirror
xm1c m1d dref vdd replica_amp_p_mirror
xm2a m2d dref vdd replica_amp_p_mirror
xm2b m2d dref vdd replica_amp_p_mirror
xm2c m2d dref vdd replica_amp_p_mirror
* the booster's foot and drain switches, always on
xq1 dref vdd n1d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq2 out vdd n2d vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 dref vss m1d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr2 out vss m2d vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends replica_amp_p

.subckt replica_amp_n_pair d g s b
* three of boost_n's pair fingers in series
x1 d g m1 b sky130_fd_pr__pfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92
x2 m1 g m2 b sky130_fd_pr__pfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92
x3 m2 g s b sky130_fd_pr__pfet_01v8 w=2.67 l=1 ad=0.77 as=0.77 pd=5.92 ps=5.92
.ends replica_amp_n_pair

.subckt replica_amp_n_mirror d g s
* three of boost_n's mirror fingers in series
x1 d g m1 s sky130_fd_pr__nfet_01v8 w=0.67 l=1 ad=0.19 as=0.19 pd=1.92 ps=1.92
x2 m1 g m2 s sky130_fd_pr__nfet_01v8 w=0.67 l=1 ad=0.19 as=0.19 pd=1.92 ps=1.92
x3 m2 g s s sky130_fd_pr__nfet_01v8 w=0.67 l=1 ad=0.19 as=0.19 pd=1.92 ps=1.92
.ends replica_amp_n_mirror

.subckt replica_amp_p_pair d g s b
* three of boost_p's pair fingers in series
x1 d g m1 b sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
x2 m1 g m2 b sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
x3 m2 g s b sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends replica_amp_p_pair

.subckt replica_amp_p_mirror d g s
* three of boost_p's mirror fingers in series
x1 d g m1 s sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x2 m1 g m2 s sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
x3 m2 g s s sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends replica_amp_p_mirror

.subckt replica_amp_cm out sink vcm nbias vdd vss
* drives the replica's sink gate so that its output sits at vcm, where the opamp's outputs are;
* the cascodes then see the opamp's drain levels and the held gate levels fit
xtl tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 dref out tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 sink vcm tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 dref dref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 sink dref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* A triode device ties the output to vcm, about 8 kOhm. It carries no current once the
* loop has settled, and it keeps the output pole well above the loop's crossover. With the
* replica half at four units a 2 um tie left 48 degrees of margin at ss_cold.
xtie out vdd vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends replica_amp_cm

.subckt replica_half vcm nbias pbias hgn hgp hcm xr fr ro vdd vss
* Every device is 4/26 of its prop_fc twin (the PMOS cascode one unit more), four fingers at the
* least, so that the held levels stay within a few mV of the opamp's over mismatch. The power switches
* are always on.
* The folding current is set about 5% above that share (a short trim source beside each source and a
* tail 4% long), so that each held level sits on the side from which its kicks carry the line towards
* the opamp's on level. Between the enable and phi2 the folding nodes rise by 0.2 V and lift pgp about
* 9 mV above hgp, so hgp sits about 13 mV below the on level of pgp. phi2 carries ngp, ngn and cmc 4 to
* 10 mV down, so hgn and hcm sit 6 and 14 mV above theirs. With less trim pgp was released above its
* level and took 6 to 8 ns to settle.
xrsrc rsv pbias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=4
xrtrim rsv pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1.4 ad=0.12 as=0.12 pd=1.42 ps=1.42 m=4
xrpsw fr vss rsv vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=8
xrin fr vcm tr vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xrtl trs nbias vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.52 ad=0.44 as=0.44 pd=3.58 ps=3.58 m=4
xrtsw tr vdd trs vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 m=4
* one unit over its share (17 of 104), which lifts hgp about 4 mV: pgp is no longer lifted by its
* hold's opening at phi2, whose PMOS dummy in boost_p is full size
xrpc ro hgp fr vdd sky130_fd_pr__pfet_01v8_lvt w=3.75 l=0.5 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 m=17
xrnc ro hgn xr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xrsk srs hcm vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xrssw xr vdd srs vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.22 as=0.22 pd=2.08 ps=2.08 m=4
.ends replica_half

.subckt replica_refs nbias ncas pbias pcas vbn vbp vdd vss
* Wide-swing cascode stacks put vbn and vbp one saturation voltage plus margin from the rails.
* The booster pairs take their inversion charge from these lines at every wake, so each carries
* 8 pF and moves by a few mV.
xbn1 vbn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn2 dbn ncas vbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn3 dbn dbn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbncap vbn vss sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xbp1 vbp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbp2 dbp pcas vbp vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbp3 dbp dbp vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbpcap vbp vdd sky130_fd_pr__cap_mim_m3_1 w=63 l=63
.ends replica_refs
