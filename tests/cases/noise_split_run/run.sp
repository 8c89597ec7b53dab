* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.temp 27
.param vdd=1.8
.include cells.spice
vdd vdd 0 {vdd}
vvin vin_s 0 dc 0.9 ac 1
rvin vin_s vin 1k
xref ibias vdd 0 ref
xamp vin 0 out ibias vdd 0 amp
csar out 0 10p
.control
noise v(out) vvin dec 20 1 10g 1
setplot noise2
print all > held_summary.txt
.endc
.end
