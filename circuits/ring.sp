* ring: three-stage current-starved ring with NAND injection mux and 16 load bands
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt ring ref sel vbp vbn band0 band1 band2 band3 en fb clk vdd vss

* select and enable inverters
* The reference branch takes sel through two inverters and the feedback branch through
* one. When sel falls with fbi and ref both high, pf then falls before pr rises, so x
* never glitches low during the handover.
Nselp selb sel vdd vdd pmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; fast, the handover must finish before fbi falls
Nsgp selb rg vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; holds selb while the reference is high
Nseln selb sel sg1 vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; two-high, as fast as the old 6-fin device
Nsgn sg1 rg vss vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; two-high stack foot
Nsdp seld selb vdd vdd pmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; one gate delay of handover margin
Nsdn seld selb vss vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)}
* select mutex with the reference: selb = nand(sel, rg), rg = nand(ref, selb)
* A reference already high when sel rises holds selb high until it falls, so the
* feedback branch keeps that cycle instead of handing a late ring over as a runt.
Nrgp1 rg ref vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; minimum, rg only gates selb
Nrgp2 rg selb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; releases rg once selb falls
Nrgn1 rg ref rg1 vss nmos_slvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)} ; ref on top of the stack
Nrgn2 rg1 selb vss vss nmos_slvt l=20n nfin=3 delvtrand={mismatch*agauss(0,0.0185,1)}

* handover gate
* The reference branch waits until the mux output's low phase has reached b, so a
* ring handed over late still gets a whole low phase. arm latches bl for the rest
* of the window and is cleared by seld, which keeps the path through x, a and b
* from closing a loop while sel and the reference are both high.
Nblp bl b vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; light load on b, fast rising bl
Nbln bl b vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Narp1 armb seld vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; reset while the window is shut
Narp2 armb bl sap vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Narp3 sap arm vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Narn1 armb seld san vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Narn2 san bl vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Narn3 san arm vss vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; hold
Naip arm armb vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; drives the mux foot
Nain arm armb vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

Nenp enb en vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; static control
Nenn enb en vss vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)}

* mux, feedback branch: pf = nand(fbi, selb, en)
* Both branches are the same gate with the data input at the top of the stack, so
* ref and fbi see equal delays to x. The feedback branch carries always-on copies of
* the reference branch's handover devices, so both are four high.
Nmfp1 pf fbi vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.0113,1)} ; unstarved, sets the fixed part of the loop delay
Nmfp2 pf selb vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.0113,1)} ; as the data input, it times the handover
Nmfp3 pf en vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; static input
Nmfn1 pf fbi sf1 vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; four-high stack
Nmfn2 sf1 selb sf2 vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; four-high stack
Nmfn3 sf2 en sf3 vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; four-high stack
Nmfh1 sf3 vdd vss vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; dummy of Nmrh1
Nmfh2 sf3 vdd vss vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; dummy of Nmrh2
Nmfp4 pf vdd sfp vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; dummy of Nmrp4, off
Nmfp5 sfp vdd vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; dummy of Nmrp5, off

* mux, reference branch: pr = nand(ref, seld, en, bl | arm)
Nmrp1 pr ref vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.0113,1)} ; equal to the feedback branch
Nmrp2 pr seld vdd vdd pmos_slvt l=20n nfin=8 delvtrand={mismatch*agauss(0,0.0113,1)} ; as the data input, it times the handover
Nmrp3 pr en vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; static input
Nmrn1 pr ref sr1 vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; equal to the feedback branch
Nmrn2 sr1 seld sr2 vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; equal to the feedback branch
Nmrn3 sr2 en sr3 vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; equal to the feedback branch
Nmrh1 sr3 bl vss vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; handover foot, as wide as the stack
Nmrh2 sr3 arm vss vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; handover foot, latched
Nmrp4 pr bl srp vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; series pair, the static pull-up
Nmrp5 srp arm vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

* mux output: x = nand(pf, pr)
* The pull-down is split into two stacks with the inputs in opposite order, so pf
* and pr each see the same stack position and the two paths stay matched.
Nmxp1 x pf vdd vdd pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; rising x is the injected edge
Nmxp2 x pr vdd vdd pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; equal to Nmxp1
Nmxn1 x pf sx1 vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; half of a 2-high stack
Nmxn2 sx1 pr vss vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)}
Nmxn3 x pr sx2 vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; mirror of Nmxn1 and Nmxn2
Nmxn4 sx2 pf vss vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)}

* starved stage 1: x -> a
Ns1ps sp1 vbp vdd vdd pmos_slvt l=40n nfin=48 delvtrand={mismatch*agauss(0,0.0033,1)} ; starver, 1.2x the bias diode
Ns1p a x sp1 vdd pmos_slvt l=40n nfin=24 delvtrand={mismatch*agauss(0,0.0046,1)} ; 2x L for flicker
Ns1n a x sn1 vss nmos_slvt l=40n nfin=24 delvtrand={mismatch*agauss(0,0.0046,1)} ; 2x L for flicker
Ns1ns sn1 vbn vss vss nmos_slvt l=40n nfin=48 delvtrand={mismatch*agauss(0,0.0033,1)} ; starver, 2x the bias diode

* starved stage 2: a -> b
Ns2ps sp2 vbp vdd vdd pmos_slvt l=40n nfin=48 delvtrand={mismatch*agauss(0,0.0033,1)} ; as stage 1
Ns2p b a sp2 vdd pmos_slvt l=40n nfin=24 delvtrand={mismatch*agauss(0,0.0046,1)}
Ns2n b a sn2 vss nmos_slvt l=40n nfin=24 delvtrand={mismatch*agauss(0,0.0046,1)}
Ns2ns sn2 vbn vss vss nmos_slvt l=40n nfin=48 delvtrand={mismatch*agauss(0,0.0033,1)}

* starved stage 3: b -> fbr
Ns3ps sp3 vbp vdd vdd pmos_slvt l=40n nfin=48 delvtrand={mismatch*agauss(0,0.0033,1)} ; as stage 1
Ns3p fbr b sp3 vdd pmos_slvt l=40n nfin=24 delvtrand={mismatch*agauss(0,0.0046,1)}
Ns3n fbr b sn3 vss nmos_slvt l=40n nfin=24 delvtrand={mismatch*agauss(0,0.0046,1)}
Ns3ns sn3 vbn vss vss nmos_slvt l=40n nfin=48 delvtrand={mismatch*agauss(0,0.0033,1)}

* band bit inverters
* A load is switched in while its bit is low, so band 15 has no load and runs fastest.
Nbp0 bb0 band0 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; static, drives three switch gates
Nbn0 bb0 band0 vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nbp1 bb1 band1 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nbn1 bb1 band1 vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nbp2 bb2 band2 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nbn2 bb2 band2 vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nbp3 bb3 band3 vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
Nbn3 bb3 band3 vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}

* load bank on a, binary weighted by nfin
* Each bank is a switch and a long MOS load of its own net. The load is made long so
* that it dwarfs the fixed wire on its net, which would otherwise break the binary
* weighting at the band 7 to 8 step.
Nwa0 a bb0 ca0 vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; switch, 1 unit, 2x the load's fins for low resistance
Nca0 vss ca0 vss vss nmos_slvt l=200n nfin=3 delvtrand={mismatch*agauss(0,0.0058,1)} ; MOS load, 1 unit, long for capacitance per fin
Nwa1 a bb1 ca1 vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)} ; 2 units
Nca1 vss ca1 vss vss nmos_slvt l=200n nfin=6 delvtrand={mismatch*agauss(0,0.0041,1)}
Nwa2 a bb2 ca2 vss nmos_slvt l=20n nfin=24 delvtrand={mismatch*agauss(0,0.0065,1)} ; 4 units
Nca2 vss ca2 vss vss nmos_slvt l=200n nfin=12 delvtrand={mismatch*agauss(0,0.0029,1)}
Nwa3 a bb3 ca3 vss nmos_slvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.0046,1)} ; 8 units
Nca3 vss ca3 vss vss nmos_slvt l=200n nfin=24 delvtrand={mismatch*agauss(0,0.0021,1)}

* load bank on b
Nwb0 b bb0 cb0 vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; as on a
Ncb0 vss cb0 vss vss nmos_slvt l=200n nfin=3 delvtrand={mismatch*agauss(0,0.0058,1)}
Nwb1 b bb1 cb1 vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)}
Ncb1 vss cb1 vss vss nmos_slvt l=200n nfin=6 delvtrand={mismatch*agauss(0,0.0041,1)}
Nwb2 b bb2 cb2 vss nmos_slvt l=20n nfin=24 delvtrand={mismatch*agauss(0,0.0065,1)}
Ncb2 vss cb2 vss vss nmos_slvt l=200n nfin=12 delvtrand={mismatch*agauss(0,0.0029,1)}
Nwb3 b bb3 cb3 vss nmos_slvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.0046,1)}
Ncb3 vss cb3 vss vss nmos_slvt l=200n nfin=24 delvtrand={mismatch*agauss(0,0.0021,1)}

* load bank on fbr
Nwf0 fbr bb0 cf0 vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; as on a
Ncf0 vss cf0 vss vss nmos_slvt l=200n nfin=3 delvtrand={mismatch*agauss(0,0.0058,1)}
Nwf1 fbr bb1 cf1 vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.0092,1)}
Ncf1 vss cf1 vss vss nmos_slvt l=200n nfin=6 delvtrand={mismatch*agauss(0,0.0041,1)}
Nwf2 fbr bb2 cf2 vss nmos_slvt l=20n nfin=24 delvtrand={mismatch*agauss(0,0.0065,1)}
Ncf2 vss cf2 vss vss nmos_slvt l=200n nfin=12 delvtrand={mismatch*agauss(0,0.0029,1)}
Nwf3 fbr bb3 cf3 vss nmos_slvt l=20n nfin=48 delvtrand={mismatch*agauss(0,0.0046,1)}
Ncf3 vss cf3 vss vss nmos_slvt l=200n nfin=24 delvtrand={mismatch*agauss(0,0.0021,1)}

* stop clamps
* With en low the starvers are off, so these hold a, b and fbr at the levels the
* stopped mux implies instead of letting them float.
Nkla a en vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; minimum, off while running
Nklb b enb vss vss nmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; minimum, off while running
Nklf fbr en vdd vdd pmos_slvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.0320,1)} ; minimum, off while running

* sharpener
* The starved edge on fbr is far slower than ref, and the mux delay depends on input
* slew. Two unstarved inverters give fbi an edge like the reference buffer's, so the
* fbi and ref paths through the mux stay matched at every band.
Nshp1 fbm fbr vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; light load on fbr
Nshn1 fbm fbr vss vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nshp2 fbi fbm vdd vdd pmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)} ; edge rate near the reference buffer's
Nshn2 fbi fbm vss vss nmos_slvt l=20n nfin=10 delvtrand={mismatch*agauss(0,0.0101,1)}

* fb buffer
Nfbp1 fbn fbi vdd vdd pmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)} ; 6 fins, its mismatch moves the early threshold
Nfbn1 fbn fbi vss vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nfbp2 fb fbn vdd vdd pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)} ; detector, divider and 10 um, fanout 2 from fbn
Nfbn2 fb fbn vss vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}

* clk buffer
* clk follows the mux output, not fbi, so the divider times sel from whichever edge
* the mux passed. Clocked from fbi, a ring late by more than T/2 - d stalls: ref is
* already high when sel rises and the fbi edge that should end the window never comes.
Nckp1 clkn x vdd vdd pmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)} ; light extra load on x
Nckn1 clkn x vss vss nmos_slvt l=20n nfin=4 delvtrand={mismatch*agauss(0,0.0160,1)}
Nckp2 clk clkn vdd vdd pmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)} ; divider, spine and 2 fF
Nckn2 clk clkn vss vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)}

* wire loads
Cw_selb selb vss {0.15f + wire_scale*(0.6f + 2*0.2f)} ; 6 pins, 2 um
Cw_seld seld vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um
Cw_rg rg vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_sg1 sg1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_rg1 rg1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_bl bl vss {0.15f + wire_scale*(0.6f + 2*0.2f)} ; 6 pins, 2 um to the mux foot
Cw_arm arm vss {0.15f + wire_scale*(0.6f + 2*0.2f)} ; 6 pins, 2 um to the mux foot
Cw_armb armb vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; 2 pins, 0.5 um
Cw_sap sap vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_san san vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sr3 sr3 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_srp srp vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sf3 sf3 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sfp sfp vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_enb enb vss {0.15f + wire_scale*(0.1f + 3*0.2f)} ; 1 pin, 3 um
Cw_pf pf vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_pr pr vss {0.15f + wire_scale*(0.3f + 1*0.2f)} ; 3 pins, 1 um
Cw_sf1 sf1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sf2 sf2 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sr1 sr1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sr2 sr2 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sx1 sx1 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_sx2 sx2 vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_x x vss {0.15f + wire_scale*(0.4f + 2*0.2f)} ; 4 pins, 2 um to stage 1 and the clk buffer
Cw_a a vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um past the load bank
Cw_b b vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um past the load bank
Cw_fbr fbr vss {0.15f + wire_scale*(0.2f + 2*0.2f)} ; 2 pins, 2 um past the load bank
Cw_fbm fbm vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_fbi fbi vss {0.15f + wire_scale*(0.6f + 3*0.2f)} ; 6 pins, 3 um to mux and buffers
Cw_sp1 sp1 vss {0.15f + wire_scale*(0.2*0.2f)} ; starver node
Cw_sp2 sp2 vss {0.15f + wire_scale*(0.2*0.2f)}
Cw_sp3 sp3 vss {0.15f + wire_scale*(0.2*0.2f)}
Cw_sn1 sn1 vss {0.15f + wire_scale*(0.2*0.2f)}
Cw_sn2 sn2 vss {0.15f + wire_scale*(0.2*0.2f)}
Cw_sn3 sn3 vss {0.15f + wire_scale*(0.2*0.2f)}
Cw_bb0 bb0 vss {0.15f + wire_scale*(0.3f + 4*0.2f)} ; 3 pins, 4 um along the banks
Cw_bb1 bb1 vss {0.15f + wire_scale*(0.3f + 4*0.2f)}
Cw_bb2 bb2 vss {0.15f + wire_scale*(0.3f + 4*0.2f)}
Cw_bb3 bb3 vss {0.15f + wire_scale*(0.3f + 4*0.2f)}
Cw_ca0 ca0 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)} ; 1 pin, abutted
Cw_ca1 ca1 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_ca2 ca2 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_ca3 ca3 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_cb0 cb0 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_cb1 cb1 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_cb2 cb2 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_cb3 cb3 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_cf0 cf0 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_cf1 cf1 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_cf2 cf2 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_cf3 cf3 vss {0.15f + wire_scale*(0.1f + 0.2*0.2f)}
Cw_fbn fbn vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
Cw_clkn clkn vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
.ends ring
