* ONE CHANNEL WITH ITS LOADS, SHARED BY THE CHANNEL DECKS

* CHANNEL
xdut vdd 0 inp inn outp outn ib vmid sample feedback hold refresh transfer gotsam_channel

* BIAS FROM THE KIT MIRRORS OF THE BIAS BLOCK
* The other two outputs feed diodes like the OTA's own, so the block runs as in the core.
xbias vdd 0 iref half vcas vmid gotsam_bias
xbias_output0 vdd 0 iref vcas active0 ib gotsam_bias_output
xbias_output1 vdd 0 iref vcas active1 ib1 gotsam_bias_output
xbias_output2 vdd 0 iref vcas active2 ib2 gotsam_bias_output
xib1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xib2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* MUX AND MODULATOR, NOT CLOCKED
* The modulator capacitor is held on VM. The other mux inputs sit at the common mode, and the
* estimated routes of the core load each node.
xmux_input0 vdd 0 outp outn vmp vmn vmid sel0 gotsam_mux_input
xmux_input1 vdd 0 vcm vcm vmp vmn vmid 0 gotsam_mux_input
xmux_input2 vdd 0 vcm vcm vmp vmn vmid 0 gotsam_mux_input
vphi1 phi1 0 {vdd}
vphi2 phi2 0 0
xload vdd 0 vmp vmn vcm phi1 phi2 gotsam_modulator_load
cwop outp 0 30f
cwon outn 0 30f
cwvmp vmp 0 40f
cwvmn vmn 0 40f
cwib ib 0 20f
cwvmid vmid 0 60f
