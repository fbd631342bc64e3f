* kisbal: balun-LNA top level

.subckt kisbal_analog rf_in iref trim2 trim1 trim0 pd pd_b pre outp outn vdd vss
xcore rf_in vg1 g2 g3 vcas vbf pd outp outn vdd vss kisbal_core
xbias iref rf_in vg1 g2 vcas vbf itop lad pre pd pd_b vdd vss kisbal_bias
xtrim trim2 trim1 trim0 itop lad vcas g3 pre pd vdd vss kisbal_trim

* wire-load estimates of the nets between cells
cw_pd pd vss 15f
cw_pd_b pd_b vss 10f
cw_pre pre vss 10f
cw_itop itop vss 5f
cw_lad lad vss 5f
.ends kisbal_analog

.subckt kisbal rf_in iref clk en trim2 trim1 trim0 outp outn ready vdd vss
xana rf_in iref trim2 trim1 trim0 pd pd_b pre outp outn vdd vss kisbal_analog
xseq clk en pd pd_b pre ready vdd vss kisbal_seq

* wire-load estimate of the ready pin
cw_ready ready vss 10f
.ends kisbal
