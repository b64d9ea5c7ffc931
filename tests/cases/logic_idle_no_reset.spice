.SUBCKT qtrim_ctrl busy cal_req clk done_kept err kick mute
+ pd_req sleep store trial[0] trial[1] trial[2] trial[3]
+ trial[4] trial[5] trip VDD VSS
X_117_ _003_ net1 VDD VSS sg13g2_inv_1
.ENDS qtrim_ctrl
