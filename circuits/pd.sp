* pd: tri-state TSPC phase detector with trim delay and early/wide samplers
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt pd ref fb sel trim0 trim1 trim2 trim3 trim4 trim5 en up upb dn dnb early wide bound vdd vss

* input gates, ref and fb on the top device of each stack
* The fb gate is an AOI, fb and (sel or seld). It opens on sel itself, so a short lead
* of sel never times the feedback arm, and closes on the later of sel and seld. The
* ref gate is the same AOI with en on both select inputs. The seld devices are a third
* of the sel devices, so whether seld has risen by the fb edge moves the gate's delay
* little, but they still hold the pulse open when the fb edge is slow.
Nrp1 rn ref vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; 2 fins, the n device times the edge that early sees
Nrp2 rn en rpx vdd pmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nrp3 rpx en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nrn1 rn ref rx vss nmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.01012,1)} ; times the ref edge, wide for matching
Nrn2 rx en vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nrn3 rx en vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nfp1 fn fb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; copy of the ref gate
Nfp2 fn sel fpx vdd pmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nfp3 fpx seld vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nfn1 fn fb fx vss nmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.01012,1)}
Nfn2 fx sel vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nfn3 fx seld vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; holds fn low after sel falls, while a slow fb edge completes

* sel delayed by two slow gates
* seld holds the gate open for this delay after sel falls, so the gated pulse is wide
* enough to fire the arm after the replica line has narrowed it.
Nsd1p sl1 sel vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)} ; long gates for delay
Nsd1n sl1 sel vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Nsd2p seld sl1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Nsd2n seld sl1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}

* split to detector and samplers
* The trim and replica lines are driven from the edge latches below, not from the
* gated pulses: a feedback edge late in the window leaves a pulse that ends half a
* ring period after the injected edge, 33 ps wide at ff with a 47.6 ps late edge,
* and the replica line narrowed that to a 10 ps runt that never fired the arm. The
* latches hold both edges until the clear after ref falls, so the arms see long
* clocks whatever the pulse width, and the two lines still see matched drivers.
Nrup ru rfq vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; drives the trim line from the held ref edge
Nrun ru rfq vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nrsp rs rn vdd vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)} ; sets the ref latch, its p device times the edge
Nrsn rs rn vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nrcp rc rn vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; capture clock and clear pulse
Nrcn rc rn vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nfup fu fbq vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; drives the replica line from the held fb edge
Nfun fu fbq vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nfsp fs fn vdd vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)} ; sets the fb latch
Nfsn fs fn vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nfcp fc fn vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; dummy, loads fn as rc loads rn
Nfcn fc fn vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}

* trim code buffers, c0 to c4 inverted, c5 follows the sign bit trim5 so that it removes load
Nb0p c0 trim0 vdd vdd pmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)} ; settles its net within 0.1 ps of the delay in the 0.8 ns before an edge at ss
Nb0n c0 trim0 vss vss nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nb1p c1 trim1 vdd vdd pmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nb1n c1 trim1 vss vss nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nb2p c2 trim2 vdd vdd pmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nb2n c2 trim2 vss vss nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nb3p c3 trim3 vdd vdd pmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,0.003266,1)}
Nb3n c3 trim3 vss vss nmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,0.003266,1)}
Nb4p c4 trim4 vdd vdd pmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,0.002309,1)} ; stiff against the kick of the 16-unit load
Nb4n c4 trim4 vss vss nmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,0.002309,1)}
Nb5p s5 trim5 vdd vdd pmos_rvt l=20n nfin=72 delvtrand={mismatch*agauss(0,0.003771,1)} ; predriver, fanout 4
Nb5n s5 trim5 vss vss nmos_rvt l=20n nfin=72 delvtrand={mismatch*agauss(0,0.003771,1)}
Nb6p c5 s5 vdd vdd pmos_rvt l=20n nfin=288 delvtrand={mismatch*agauss(0,0.001886,1)} ; stiff against the kick of the sign-bit load
Nb6n c5 s5 vss vss nmos_rvt l=20n nfin=288 delvtrand={mismatch*agauss(0,0.001886,1)}

* code net decoupling
* Each MOS load kicks its code net on every edge. Decoupling at about ten times
* the load's gate capacitance keeps the weights binary. The buffers above settle
* these nets in the quarter period before the next edge, so the weights add and
* the step across the sign bit stays one LSB.
Cd0 c0 vss {72f*cap_scale}
Cd1 c1 vss {72f*cap_scale}
Cd2 c2 vss {144f*cap_scale}
Cd3 c3 vss {288f*cap_scale}
Cd4 c4 vss {690f*cap_scale}
Cd5 c5 vss {1440f*cap_scale}

* trim line
* The drivers and loads are four times their first size, so the driver's mismatch
* moves the arm's clock half as much for the same LSB.
* The loads are MOS capacitors with source and drain on the code net. A low code net
* inverts the channel while rt falls and adds delay, a high one leaves it depleted.
Ntp rt ru vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Ntn rt ru vss vss nmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.01012,1)} ; sets the LSB with the 24-fin unit, under 1 ps at ss
Nt0 c0 rt c0 vss nmos_rvt l=20n nfin=24 delvtrand={mismatch*agauss(0,0.006532,1)} ; unit load, about 0.9 ps
Nt1 c1 rt c1 vss nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)} ; 2 units
Nt2 c2 rt c2 vss nmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,0.003266,1)} ; 4 units
Nt3 c3 rt c3 vss nmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,0.002309,1)} ; 8 units
Nt4 c4 rt c4 vss nmos_rvt l=20n nfin=384 delvtrand={mismatch*agauss(0,0.001633,1)} ; 16 units
Nt5 c5 rt c5 vss nmos_rvt l=20n nfin=768 delvtrand={mismatch*agauss(0,0.001155,1)} ; sign bit, 32 units

Nckrp ckr rt vdd vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)} ; clocks the ref arm
Nckrn ckr rt vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}

* replica line, held at code 0 through copies of the code buffers
* The MOS loads kick their code nets on every edge, so the replica's nets
* are driven exactly as the trim line's are.
Nh0p h0 vss vdd vdd pmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)} ; copy of the code buffer
Nh0n h0 vss vss vss nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nh1p h1 vss vdd vdd pmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nh1n h1 vss vss vss nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nh2p h2 vss vdd vdd pmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nh2n h2 vss vss vss nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Nh3p h3 vss vdd vdd pmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,0.003266,1)}
Nh3n h3 vss vss vss nmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,0.003266,1)}
Nh4p h4 vss vdd vdd pmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,0.002309,1)}
Nh4n h4 vss vss vss nmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,0.002309,1)}
Nh5p h5 vdd vdd vdd pmos_rvt l=20n nfin=288 delvtrand={mismatch*agauss(0,0.001886,1)} ; c5 is low at code 0
Nh5n h5 vdd vss vss nmos_rvt l=20n nfin=288 delvtrand={mismatch*agauss(0,0.001886,1)}
Ce0 h0 vss {72f*cap_scale}
Ce1 h1 vss {72f*cap_scale}
Ce2 h2 vss {144f*cap_scale}
Ce3 h3 vss {288f*cap_scale}
Ce4 h4 vss {690f*cap_scale}
Ce5 h5 vss {1440f*cap_scale}
Nsp ft fu vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; copy of the trim line
Nsn ft fu vss vss nmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.01012,1)}
Ns0 h0 ft h0 vss nmos_rvt l=20n nfin=24 delvtrand={mismatch*agauss(0,0.006532,1)}
Ns1 h1 ft h1 vss nmos_rvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.004619,1)}
Ns2 h2 ft h2 vss nmos_rvt l=20n nfin=96 delvtrand={mismatch*agauss(0,0.003266,1)}
Ns3 h3 ft h3 vss nmos_rvt l=20n nfin=192 delvtrand={mismatch*agauss(0,0.002309,1)}
Ns4 h4 ft h4 vss nmos_rvt l=20n nfin=384 delvtrand={mismatch*agauss(0,0.001633,1)}
Ns5 h5 ft h5 vss nmos_rvt l=20n nfin=768 delvtrand={mismatch*agauss(0,0.001155,1)}
Nckfp ckf ft vdd vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)} ; clocks the fb arm
Nckfn ckf ft vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}

* ref arm
* Four times the first sizes. The arms set most of the zero-charge offset's spread.
* Precharge devices are sram flavour. They hold ua for up to half a reference
* period with no keeper, and their leakage is ten times below rvt when hot.
Nu1 ua1 rst vdd vdd pmos_sram l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; low leakage
Nu2 ua ckr ua1 vdd pmos_sram l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; low leakage
Nu3 ua rst vss vss nmos_sram l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; low leakage, part of the reset delay
Nu4 ub ua vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nu5 ub ckr ub1 vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)} ; evaluate, sets clock to up
Nu6 ub1 ua vss vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nu7 ub xu vdd vdd pmos_sram l=40n nfin=4 delvtrand={mismatch*agauss(0,0.01131,1)} ; weak keeper
Nu8 ub xu vss vss nmos_sram l=40n nfin=4 delvtrand={mismatch*agauss(0,0.01131,1)} ; weak keeper
Nu9 xu ub vdd vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)} ; drives the output pair and keeper
Nu10 xu ub vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}

* fb arm
Nd1 da1 rst vdd vdd pmos_sram l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; copy of the ref arm
Nd2 da ckf da1 vdd pmos_sram l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nd3 da rst vss vss nmos_sram l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nd4 db da vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nd5 db ckf db1 vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nd6 db1 da vss vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nd7 db xd vdd vdd pmos_sram l=40n nfin=4 delvtrand={mismatch*agauss(0,0.01131,1)}
Nd8 db xd vss vss nmos_sram l=40n nfin=4 delvtrand={mismatch*agauss(0,0.01131,1)}
Nd9 xd db vdd vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nd10 xd db vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}

* reset, NOR of both arms, forced while en is low
Ngp1 rst en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; holds reset while disabled
Ngp2 rst ub gx vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; series pull-up, lvt for a short reset
Ngp3 gx db vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Ngn1 rst ub gy vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Ngn2 rst db gy vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Ngn3 gy en gz vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
* The close reset opens the NOR's foot as it forces rst high, because the arms stay
* in reset only while their own pull-down to rst is off.
Ncrn gz holdb vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; as wide as two of the NOR's devices
Ncrp rst holdb vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; forces the arms' reset

* up and upb, an inverter against an always-on pass gate
Nop1 upb xu vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; pump switch gates
Non1 upb xu vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nop2 up vss xu vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; pass gate, delay of the inverter
Non2 up vdd xu vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nop3 up upb vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; weak cross pair aligns the crossings
Non3 up upb vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nop4 upb up vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Non4 upb up vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}

* dn and dnb
Nop5 dnb xd vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; copy of the up side
Non5 dnb xd vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nop6 dn vss xd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Non6 dn vdd xd vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Nop7 dn dnb vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Non7 dn dnb vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nop8 dnb dn vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Non8 dnb dn vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}

* edge latches, set by the gated edges and cleared just after ref falls
* Both edges are held until the clear, so the mutexes below keep their decision
* for errors of any size and nothing races at the capture clock.
Nlfp1 fbs pr lfx1 vdd pmos_rvt l=20n nfin=16 delvtrand={mismatch*agauss(0,0.008,1)} ; NOR latch, wide because its pull-up times the edge that early sees
Nlfp2 lfx1 fbq vdd vdd pmos_rvt l=20n nfin=16 delvtrand={mismatch*agauss(0,0.008,1)}
Nlfn1 fbs pr vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nlfn2 fbs fbq vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nlfp3 fbq fs lfx2 vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nlfp4 lfx2 fbs vdd vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nlfn3 fbq fs vss vss nmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.01012,1)} ; times fbq
Nlfn4 fbq fbs vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nlrp1 rfs pr lrx1 vdd pmos_rvt l=20n nfin=16 delvtrand={mismatch*agauss(0,0.008,1)} ; copy of the fb latch
Nlrp2 lrx1 rfq vdd vdd pmos_rvt l=20n nfin=16 delvtrand={mismatch*agauss(0,0.008,1)}
Nlrn1 rfs pr vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nlrn2 rfs rfq vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nlrp3 rfq rs lrx2 vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nlrp4 lrx2 rfs vdd vdd pmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nlrn3 rfq rs vss vss nmos_rvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.01012,1)} ; times rfq
Nlrn4 rfq rfs vss vss nmos_rvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}

* clear pulse, NOR of rc and its inverted, delayed copy
Npi1p pd1 rc vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)} ; long gates set the pulse width
Npi1n pd1 rc vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Npi2p pd2 pd1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Npi2n pd2 pd1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Npi3p pd3 pd2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Npi3n pd3 pd2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Npp1 pr rc px vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; drives both latches
Npp2 px pd3 vdd vdd pmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)}
Npn1 pr rc prx vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Npn2 pr pd3 prx vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
* The clear is held while en is low. Without it the fb gate, open in each select
* window while the detector sleeps, set the fb latch long before the first compared
* edge, and the first comparison after the wake saw a stale fb edge.
Npp3 pr en vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; holds the clear while disabled
Npn3 prx en vss vss nmos_rvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.01131,1)} ; foot, as wide as the two pull-down devices together, so that the clear still ends quickly (its timing was not measured apart)

* window delays, about 15 ps
Nwa1p wa1 fbs vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; sets the window
Nwa1n wa1 fbs vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nwa2p fbsd wa1 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nwa2n fbsd wa1 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nwb1p wb1 rfs vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; copy of the fb chain
Nwb1n wb1 rfs vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nwb2p rfsd wb1 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nwb2n rfsd wb1 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}

* skew load on fbs
* refpd lags fb by 1 to 2 ps because the reference drives its buffer copy with a
* slower edge than fbi drives the ring's. This gate load delays fbs by as much, so
* the nominal early threshold sits near zero error.
Nskp skd fbs vdd vdd pmos_rvt l=20n nfin=7 delvtrand={mismatch*agauss(0,0.01209,1)} ; 10-fin load with Nskn
Nskn skd fbs vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.01848,1)}

* early mutex, me1 low when fb came first, wide n stacks for matching
Nmeap1 me1 fbs vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmeap2 me1 me2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmean1 me1 fbs meax vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nmean2 meax me2 vss vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nmebp1 me2 rfs vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmebp2 me2 me1 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmebn1 me2 rfs mebx vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nmebn2 mebx me1 vss vss nmos_rvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}

* close pulse, high for five short gate delays after sel falls
Ncl1p cl1 sel vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)} ; copy of the seld pair
Ncl1n cl1 sel vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Ncl2p cl2 cl1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Ncl2n cl2 cl1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Ncl3p cl3 cl2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; short gates, the flag must set in time
Ncl3n cl3 cl2 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl4p cl4 cl3 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl4n cl4 cl3 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl5p cl5 cl4 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl5n cl5 cl4 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl6p cl6 cl5 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl6n cl6 cl5 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl7p cl7 cl6 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl7n cl7 cl6 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl8p cl8 cl7 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl8n cl8 cl7 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl9p cl9 cl8 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ncl9n cl9 cl8 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nclp1 clx cl4 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; NOR of cl4 and cl9, wide pull-up for a full swing
Nclp2 close cl9 clx vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Ncln1 close cl4 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Ncln2 close cl9 vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}

* unfired arm, nfire = nand(rfsd, fbsd)
Nnfp1 nfire rfsd vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nnfp2 nfire fbsd vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nnfn1 nfire rfsd nfx vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nnfn2 nfx fbsd vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nrnp rfsn rfsd vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nrnn rfsn rfsd vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nfdp fbdm fbsd vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; dummy, loads fbsd as the flag loads rfsd
Nfdn fbdm fbsd vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.01848,1)}

* bound flag
* Set at a close with no reference edge in the window and cleared at the next close
* that has one. Both sides are gated by en, so the flag is low while the detector
* sleeps and a stale flag never swallows the first window after a wake.
Nbsp1 setb close vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; setb = nand(close, rfsn, en)
Nbsp2 setb rfsn vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nbsp3 setb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; static input
Nbsn1 setb close bsx1 vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.01848,1)} ; three-high stack
Nbsn2 bsx1 rfsn bsx2 vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.01848,1)}
Nbsn3 bsx2 en vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.01848,1)}
Nbrp1 resb close vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; resb = nand(close, rfsd)
Nbrp2 resb rfsd vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nbrn1 resb close brx vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nbrn2 brx rfsd vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nbqp1 bq setb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; NAND latch, bq = nand(setb, bqb)
Nbqp2 bq bqb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nbqn1 bq setb bqx vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nbqn2 bqx bqb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nbbp1 bqb resb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; bqb = nand(resb, bq, en)
Nbbp2 bqb bq vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nbbp3 bqb en vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; static input
Nbbn1 bqb resb bbx1 vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.01848,1)} ; three-high stack
Nbbn2 bbx1 bq bbx2 vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.01848,1)}
Nbbn3 bbx2 en vss vss nmos_rvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.01848,1)}
Nbop bound bqb vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; drives the logic input
Nbon bound bqb vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}

* close reset, holdb = !((close & nfire) | bq)
* A window that closes with one arm unfired ends with both arms reset, so the pump
* is off at the end of every window, and the arms stay in reset while bound is high.
Nhp1 hpx close vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; two-high pull-up
Nhp2 hpx nfire vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nhp3 holdb bq hpx vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nhn1 holdb close hnx vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nhn2 hnx nfire vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nhn3 holdb bq vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nmo1p ed me1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; flop input
Nmo1n ed me1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nmo2p md me2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; dummy, balances the pair
Nmo2n md me2 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}

* window mutexes, ma2 low when fb is late by the window and mb1 low when it is early by it
Nmaap1 ma1 fbs vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; 4 fins, small against the early mutex
Nmaap2 ma1 ma2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmaan1 ma1 fbs maax vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmaan2 maax ma2 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmabp1 ma2 rfsd vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmabp2 ma2 ma1 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmabn1 ma2 rfsd mabx vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmabn2 mabx ma1 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmbap1 mb1 fbsd vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmbap2 mb1 mb2 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmban1 mb1 fbsd mbax vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmban2 mbax mb2 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmbbp1 mb2 rfs vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmbbp2 mb2 mb1 vdd vdd pmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmbbn1 mb2 rfs mbbx vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nmbbn2 mbbx mb1 vss vss nmos_rvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}
Nwop1 wd ma2 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; flop input
Nwop2 wd mb1 vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nwon1 wd ma2 wox vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nwon2 wox mb1 vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}

* capture clock, well after the mutexes have settled
Nck1p ck1 rc vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)} ; long gates hold the capture back past the mutexes
Nck1n ck1 rc vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Nck2p ck2 ck1 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Nck2n ck2 ck1 vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Nck3p ck3 ck2 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Nck3n ck3 ck2 vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Nck4p cclk ck3 vdd vdd pmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}
Nck4n cclk ck3 vss vss nmos_rvt l=40n nfin=1 delvtrand={mismatch*agauss(0,0.02263,1)}

* early flop
Nek1p ekn cclk vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; local clock
Nek1n ekn cclk vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nek2p ekp ekn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nek2n ekp ekn vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne1n ed ekn em vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; master gate
Ne1p ed ekp em vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne2p emb em vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne2n emb em vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne3p emf emb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; master feedback
Ne3n emf emb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne4n emf ekp em vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne4p emf ekn em vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne5n emb ekp es vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; slave gate
Ne5p emb ekn es vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne6p esb es vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne6n esb es vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne7p esf esb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; slave feedback
Ne7n esf esb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne8n esf ekn es vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne8p esf ekp es vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ne9p early es vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; drives the logic input
Ne9n early es vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}

* wide flop
Nwk1p wkn cclk vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; local clock
Nwk1n wkn cclk vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nwk2p wkp wkn vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nwk2n wkp wkn vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw1n wd wkn wm vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; master gate
Nw1p wd wkp wm vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw2p wmb wm vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw2n wmb wm vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw3p wmf wmb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; master feedback
Nw3n wmf wmb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw4n wmf wkp wm vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw4p wmf wkn wm vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw5n wmb wkp ws vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; slave gate
Nw5p wmb wkn ws vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw6p wsb ws vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw6n wsb ws vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw7p wsf wsb vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; slave feedback
Nw7n wsf wsb vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw8n wsf wkn ws vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw8p wsf wkp ws vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Nw9p wide ws vdd vdd pmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)} ; drives the logic input
Nw9n wide ws vss vss nmos_rvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}

* wire loads, gate pins and route length
Cw_rn rn vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_rx rx vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)} ; stack node, 1 pin
Cw_fn fn vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_seld seld vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_rpx rpx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_fpx fpx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_fx fx vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)} ; stack node, 1 pin
Cw_sl1 sl1 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_ru ru vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_rs rs vss {0.15f + wire_scale*(0.2f + 1.5*0.2f)} ; 2 pins, 1.5 um
Cw_rc rc vss {0.15f + wire_scale*(0.6f + 2*0.2f)} ; 6 pins, 2 um
Cw_fu fu vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_fs fs vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_fc fc vss {0.15f + wire_scale*(1*0.2f)} ; 1 um
Cw_c0 c0 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_c1 c1 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_c2 c2 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_c3 c3 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_c4 c4 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_s5 s5 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_c5 c5 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_rt rt vss {0.15f + wire_scale*(0.8f + 3*0.2f)} ; 8 pins, 3 um
Cw_ckr ckr vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_h0 h0 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_h1 h1 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_h2 h2 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_h3 h3 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_h4 h4 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_h5 h5 vss {0.15f + wire_scale*(2*0.2f)} ; 2 um
Cw_ft ft vss {0.15f + wire_scale*(0.8f + 3*0.2f)} ; 8 pins, 3 um
Cw_ckf ckf vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_ua1 ua1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rst rst vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um
Cw_ua ua vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_ub ub vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_ub1 ub1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_xu xu vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_da1 da1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_da da vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_db db vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_db1 db1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_xd xd vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_gx gx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_gy gy vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_fbs fbs vss {0.15f + wire_scale*(1.0f + 2*0.2f)} ; 10 pins, 2 um
Cw_pr pr vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um
Cw_lfx1 lfx1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_fbq fbq vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um, latch and replica line driver
Cw_lfx2 lfx2 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rfs rfs vss {0.15f + wire_scale*(0.8f + 2*0.2f)} ; 8 pins, 2 um
Cw_lrx1 lrx1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rfq rfq vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um, latch and trim line driver
Cw_lrx2 lrx2 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_pd1 pd1 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_pd2 pd2 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_pd3 pd3 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_px px vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_prx prx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_wa1 wa1 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_skd skd vss {0.15f + wire_scale*(0.5*0.2f)} ; 0.5 um
Cw_fbsd fbsd vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_wb1 wb1 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_rfsd rfsd vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_me1 me1 vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_me2 me2 vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_meax meax vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_mebx mebx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_ed ed vss {0.15f + wire_scale*(0.5*0.2f)} ; 0.5 um
Cw_md md vss {0.15f + wire_scale*(0.5*0.2f)} ; 0.5 um
Cw_ma1 ma1 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_ma2 ma2 vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_maax maax vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_mabx mabx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_mb1 mb1 vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_mb2 mb2 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_mbax mbax vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_mbbx mbbx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_wd wd vss {0.15f + wire_scale*(0.5*0.2f)} ; 0.5 um
Cw_wox wox vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_ck1 ck1 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_ck2 ck2 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_ck3 ck3 vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_cclk cclk vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um
Cw_ekn ekn vss {0.15f + wire_scale*(0.6f + 1*0.2f)} ; 6 pins, 1 um
Cw_ekp ekp vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_em em vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_emb emb vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_emf emf vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_es es vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_esb esb vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_esf esf vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_wkn wkn vss {0.15f + wire_scale*(0.6f + 1*0.2f)} ; 6 pins, 1 um
Cw_wkp wkp vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_wm wm vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_wmb wmb vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_wmf wmf vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_ws ws vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_wsb wsb vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_wsf wsf vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_cl1 cl1 vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_cl2 cl2 vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_cl3 cl3 vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_cl4 cl4 vss {0.15f + wire_scale*(0.4f + 0.5*0.2f)} ; 4 pins, 0.5 um
Cw_cl5 cl5 vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_cl6 cl6 vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_cl7 cl7 vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_cl8 cl8 vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_cl9 cl9 vss {0.15f + wire_scale*(0.4f + 0.5*0.2f)} ; 4 pins, 0.5 um
Cw_clx clx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_close close vss {0.15f + wire_scale*(0.6f + 1*0.2f)} ; 6 pins, 1 um
Cw_nfire nfire vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_nfx nfx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rfsn rfsn vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_fbdm fbdm vss {0.15f + wire_scale*(0.5*0.2f)} ; 0.5 um
Cw_setb setb vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_resb resb vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_bsx1 bsx1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_bsx2 bsx2 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_brx brx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_bq bq vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_bqb bqb vss {0.15f + wire_scale*(0.4f + 1*0.2f)} ; 4 pins, 1 um
Cw_bqx bqx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_bbx1 bbx1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_bbx2 bbx2 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_holdb holdb vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_hpx hpx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_hnx hnx vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_gz gz vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
.ends pd
