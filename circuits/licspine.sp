* licspine: loop and spine, included by benches
* nets between blocks carry 0.15 fF plus wire_scale times their pins and route

.subckt licspine refin clkout div early wide bound band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5
+ nsel0 nsel1 nsel2 en track injen rst preset vdd vdds vss

xrefbuf refin ref en vdd vss refbuf
xring ref sel vbp vbn band0 band1 band2 band3 en fb clk vdd vss ring
xvbias vctrl en vbp vbn vdd vss vbias
xdivider clk fb nsel0 nsel1 nsel2 injen rst sel div vdd vss divider
xpd refpd fb sel trim0 trim1 trim2 trim3 trim4 trim5 track up upb dn dnb early wide bound vdd vss pd

* detector's reference through a copy of the ring's fb buffer
* The mux compares ref with fbi, but the detector sees fbi only behind the ring's
* fb buffer. The same buffer on ref keeps the detector's view of the error equal
* to the mux's.
Nrpp1 refpdn ref vdd vdd pmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)} ; as the ring's fb buffer
Nrpn1 refpdn ref vss vss nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.01306,1)}
Nrpp2 refpd refpdn vdd vdd pmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nrpn2 refpd refpdn vss vss nmos_slvt l=20n nfin=12 delvtrand={mismatch*agauss(0,0.009238,1)}
Nrdp refd refpd vdd vdd pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)} ; dummy of the divider's fb input
Nrdn refd refpd vss vss nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}
xcpump up upb dn dnb track ref vctrl vdd vss cpump
xfilter vctrl preset vdd vss filter
xspine clk clkout vdds vss spine

* block-to-block routes
Cw_ref ref vss {0.15f + wire_scale*(1.4f + 30*0.2f)} ; mux, detector buffer, pump clock; 30 um
Cw_refpdn refpdn vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; as the ring's fbn
Cw_refpd refpd vss {0.15f + wire_scale*(0.4f + 10*0.2f)} ; as fb, so the offset does not move with wire loads
Cw_refd refd vss {0.15f + wire_scale*(0.2f + 0.5*0.2f)} ; as the divider's fbdn
Cw_sel sel vss {0.15f + wire_scale*(0.6f + 15*0.2f)} ; mux and detector gate; 15 um
Cw_fb fb vss {0.15f + wire_scale*(0.4f + 10*0.2f)} ; detector and divider; 10 um
Cw_clk clk vss {0.15f + wire_scale*(1.2f + 20*0.2f)} ; divider and spine receiver; 20 um
Cw_vctrl vctrl vss {0.15f + wire_scale*(0.4f + 20*0.2f)} ; bias gate, pump, filter; 20 um
Cw_vbp vbp vss {0.15f + wire_scale*(1.2f + 15*0.2f)} ; starving gates; 15 um
Cw_vbn vbn vss {0.15f + wire_scale*(1.2f + 15*0.2f)} ; starving gates; 15 um
Cw_up up vss {0.15f + wire_scale*(0.2f + 5*0.2f)} ; pump switch; 5 um
Cw_upb upb vss {0.15f + wire_scale*(0.2f + 5*0.2f)}
Cw_dn dn vss {0.15f + wire_scale*(0.2f + 5*0.2f)}
Cw_dnb dnb vss {0.15f + wire_scale*(0.2f + 5*0.2f)}
.ends licspine
