* filter: integrating capacitor with a preset switch to mid-rail
* mismatch sigma = 0.032/sqrt(nfin*l/20n) V

.subckt filter vctrl preset vdd vss

Cf vctrl vss {0.25p*cap_scale}

* mid-rail divider, powered only during preset
Rm1 dt vm {40k*res_scale}
Rm2 vm db {40k*res_scale}
Npb presetb preset vdd vdd pmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)} ; static
Nnb presetb preset vss vss nmos_rvt l=20n nfin=1 delvtrand={mismatch*agauss(0,0.032,1)}
Ntop dt presetb vdd vdd pmos_sram l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)} ; sram for low leakage into vm when off
Nbot db preset vss vss nmos_sram l=20n nfin=4 delvtrand={mismatch*agauss(0,0.016,1)}

* preset switch
* lvt, because both halves must conduct with vctrl at mid-rail. While preset is low
* vm floats and follows vctrl, so the open switch has almost no drain voltage.
Nsn vm preset vctrl vss nmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}
Nsp vm presetb vctrl vdd pmos_lvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.02263,1)}

* wire loads, gate pins and route length
Cw_dt dt vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_vm vm vss {0.15f + wire_scale*(1*0.2f)} ; 1 um
Cw_db db vss {0.15f + wire_scale*(0.2*0.2f)} ; stack node
Cw_presetb presetb vss {0.15f + wire_scale*(0.2f + 1*0.2f)} ; 2 pins, 1 um
.ends filter
