* copdds channel

.include idac.spice

.subckt channel vdd vdd_d vss inp inn clk rst_n pd code0 code1 code2 code3 code4 captured ovr

* analog blocks
xbias vdd vss pd ib_gm1 ib_dac ib_int2 vcm1 vref bias
xgm1 vdd vdd_d vss inp inn chop int_rst int1p int1n ib_gm1 vcm1 gm1
xdac vdd vdd_d vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 int1p int1n ib_dac dac_fast idac
xint2 vdd vss int1p int1n int2 vref int_rst ib_int2 int2
xcomp vdd vss int2 vref clk cmp_en q qb comp

* loop control, Icarus through d_cosim
aread [clk rst_n pd q] [dclk drst_n dpd dq] sense
alogic [dclk drst_n dpd dq] [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15 dsel16 dsel17 dsel18 dsel19 dsel20 dsel21 dsel22 dsel23 dsel24 dsel25 dsel26 dsel27 dsel28 dsel29 dsel30 dchop dint_rst ddac_fast dcmp_en
+ dcode0 dcode1 dcode2 dcode3 dcode4 dacc0 dacc1 dacc2 dacc3 dacc4 dacc5 dacc6 dacc7
+ doff0 doff1 doff2 doff3 doff4 dcaptured dovr] loopctl
adrive [dsel0 dsel1 dsel2 dsel3 dsel4 dsel5 dsel6 dsel7 dsel8 dsel9 dsel10 dsel11 dsel12 dsel13 dsel14 dsel15 dsel16 dsel17 dsel18 dsel19 dsel20 dsel21 dsel22 dsel23 dsel24 dsel25 dsel26 dsel27 dsel28 dsel29 dsel30 dchop dint_rst ddac_fast dcmp_en] [sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 chop int_rst dac_fast cmp_en] drive
aflags [dcode0 dcode1 dcode2 dcode3 dcode4 dcaptured dovr] [code0 code1 code2 code3 code4 captured ovr] drive
.model sense adc_bridge(in_low={0.5*vdd_d} in_high={0.5*vdd_d} rise_delay=0.1n fall_delay=0.1n)
.model loopctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/loopctl"]
.model drive dac_bridge(out_low=0 out_high={vdd_d} t_rise=0.5n t_fall=0.5n)

* estimated wire loads
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_int1p int1p vss 30f
cw_int1n int1n vss 30f
cw_int2 int2 vss 5f
cw_vref vref vss 20f
cw_vcm1 vcm1 vss 10f
cw_ib_gm1 ib_gm1 vss 10f
cw_ib_dac ib_dac vss 10f
cw_ib_int2 ib_int2 vss 10f
cw_clk clk vss 10f
cw_q q vss 5f
cw_chop chop vss 15f
cw_int_rst int_rst vss 15f
cw_dac_fast dac_fast vss 10f
cw_cmp_en cmp_en vss 5f
cw_sel0 sel0 vss 8f
cw_sel1 sel1 vss 8f
cw_sel2 sel2 vss 8f
cw_sel3 sel3 vss 8f
cw_sel4 sel4 vss 8f
cw_sel5 sel5 vss 8f
cw_sel6 sel6 vss 8f
cw_sel7 sel7 vss 8f
cw_sel8 sel8 vss 8f
cw_sel9 sel9 vss 8f
cw_sel10 sel10 vss 8f
cw_sel11 sel11 vss 8f
cw_sel12 sel12 vss 8f
cw_sel13 sel13 vss 8f
cw_sel14 sel14 vss 8f
cw_sel15 sel15 vss 8f
cw_sel16 sel16 vss 8f
cw_sel17 sel17 vss 8f
cw_sel18 sel18 vss 8f
cw_sel19 sel19 vss 8f
cw_sel20 sel20 vss 8f
cw_sel21 sel21 vss 8f
cw_sel22 sel22 vss 8f
cw_sel23 sel23 vss 8f
cw_sel24 sel24 vss 8f
cw_sel25 sel25 vss 8f
cw_sel26 sel26 vss 8f
cw_sel27 sel27 vss 8f
cw_sel28 sel28 vss 8f
cw_sel29 sel29 vss 8f
cw_sel30 sel30 vss 8f

.ends channel
