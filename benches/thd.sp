* Preamplifier distortion: 1 uA peak injected at 1 kHz, transient after settling
.include benches/electret_mic.sp
.include spice/tia_core.sp
.include spice/preamp.sp
* Newton starts from the nominal operating point at the same supply (tools/nodeset.py)
.include benches/nodeset_preamp.inc
.param imic=10u

vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 10k
xdut vdd 0 en mic out preamp
cout out 0 5p
xmic mic 0 acoustic electret_mic imic={imic}
vacoustic acoustic 0 0
iinject mic 0 dc 0 sin(0 1u 1k)

* reltol 1e-3: at 1e-4 Newton did not settle on the operating point at the slow corner
.options method=gear reltol=1e-3 cshunt=1e-15
.control
set num_threads=1
* ngspice falls back to a transient for a failed operating point unless told not to, and
* that state is not the DC solution, so a failed operating point ends the run
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
save v(out)
* drain and saturation voltages of the mirror and load units
save @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xamp.xm3a.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm3a.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xamp.xm3b.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm3b.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xamp.xm3c.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm3c.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xamp.xm3d.nsg13_lv_nmos[vds] @n.xdut.xcore.xamp.xm3d.nsg13_lv_nmos[vdss]
save @n.xdut.xcore.xamp.xml1.nsg13_lv_pmos[vds] @n.xdut.xcore.xamp.xml1.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xamp.xml2.nsg13_lv_pmos[vds] @n.xdut.xcore.xamp.xml2.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xamp.xml3.nsg13_lv_pmos[vds] @n.xdut.xcore.xamp.xml3.nsg13_lv_pmos[vdss]
save @n.xdut.xcore.xamp.xml4.nsg13_lv_pmos[vds] @n.xdut.xcore.xamp.xml4.nsg13_lv_pmos[vdss]
tran 1u 16m 0 1u
let vds_m2 = @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vds]
let vdss_m2 = @n.xdut.xcore.xamp.xm2.nsg13_lv_nmos[vdss]
let vds_m3a = @n.xdut.xcore.xamp.xm3a.nsg13_lv_nmos[vds]
let vdss_m3a = @n.xdut.xcore.xamp.xm3a.nsg13_lv_nmos[vdss]
let vds_m3b = @n.xdut.xcore.xamp.xm3b.nsg13_lv_nmos[vds]
let vdss_m3b = @n.xdut.xcore.xamp.xm3b.nsg13_lv_nmos[vdss]
let vds_m3c = @n.xdut.xcore.xamp.xm3c.nsg13_lv_nmos[vds]
let vdss_m3c = @n.xdut.xcore.xamp.xm3c.nsg13_lv_nmos[vdss]
let vds_m3d = @n.xdut.xcore.xamp.xm3d.nsg13_lv_nmos[vds]
let vdss_m3d = @n.xdut.xcore.xamp.xm3d.nsg13_lv_nmos[vdss]
let vds_ml1 = @n.xdut.xcore.xamp.xml1.nsg13_lv_pmos[vds]
let vdss_ml1 = @n.xdut.xcore.xamp.xml1.nsg13_lv_pmos[vdss]
let vds_ml2 = @n.xdut.xcore.xamp.xml2.nsg13_lv_pmos[vds]
let vdss_ml2 = @n.xdut.xcore.xamp.xml2.nsg13_lv_pmos[vdss]
let vds_ml3 = @n.xdut.xcore.xamp.xml3.nsg13_lv_pmos[vds]
let vdss_ml3 = @n.xdut.xcore.xamp.xml3.nsg13_lv_pmos[vdss]
let vds_ml4 = @n.xdut.xcore.xamp.xml4.nsg13_lv_pmos[vds]
let vdss_ml4 = @n.xdut.xcore.xamp.xml4.nsg13_lv_pmos[vdss]
let out = v(out)
let tstop = 0*out + 16m
wrdata thd.txt out tstop vds_m2 vdss_m2 vds_m3a vdss_m3a vds_m3b vdss_m3b vds_m3c vdss_m3c vds_m3d vdss_m3d vds_ml1 vdss_ml1 vds_ml2 vdss_ml2 vds_ml3 vdss_ml3 vds_ml4 vdss_ml4
.endc
.end
