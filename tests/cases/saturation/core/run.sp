* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include cells.spice
vdd vdd 0 1.8
xbench port rf_in outp outn vdd vdrv 0 board_enabled
.control
op
set altshow
show m : vds vdsat > mos_op.txt
.endc
.end
