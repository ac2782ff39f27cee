* Behavioural pump: fitted current, smooth switching
.subckt sacpll_cp vdd vss up upb dn dnb trim6 trim5 trim4 trim3 trim2 trim1 trim0 ibias cp
bsource vss cp i={beh_icp_up}*(0.5+0.5*tanh(20*(v(up)-0.5*{vdd})))
bsink cp vss i={beh_icp_dn}*(0.5+0.5*tanh(20*(v(dn)-0.5*{vdd})))
rbias ibias vss 50k
.ends sacpll_cp
