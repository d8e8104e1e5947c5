.subckt dac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac tail vdd vss

* reference
Nref ib_dac ib_dac vdd vdd pmos_slvt l=40n nfin=16
* slvt double length, weak inversion keeps the sources saturated 0.1 V below vdd
Cref ib_dac vdd {100e-15*cscale}
* steadies the shared gate line against switching kicks

* levels
Nbias_p slice_bias ib_dac vdd vdd pmos_slvt l=40n nfin=4
Nbias_n slice_bias slice_bias vss vss nmos_lvt l=20n nfin=4
* 5 uA into an lvt diode puts the split node about 0.1 V above a 0.45 V tail
Ndump_p dump ib_dac vdd vdd pmos_slvt l=40n nfin=16
Ndump_n dump dump vss vss nmos_rvt l=20n nfin=3
* rvt diode with 20 uA standing holds the dump just below the tail, a few mV per slice
Nspill_p spill ib_dac vdd vdd pmos_slvt l=40n nfin=8
Nspill_n spill spill vss vss nmos_rvt l=20n nfin=16
* wide rvt diode for up to 15 off cells, 10 uA standing so it never sags with no cell off

* unary sources
* 14 of the 16 reference fins, 17.5 uA a cell
Nsource_0 cell_0 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_1 cell_1 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_2 cell_2 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_3 cell_3 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_4 cell_4 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_5 cell_5 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_6 cell_6 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_7 cell_7 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_8 cell_8 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_9 cell_9 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_10 cell_10 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_11 cell_11 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_12 cell_12 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_13 cell_13 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_14 cell_14 ib_dac vdd vdd pmos_slvt l=40n nfin=14
Nsource_15 cell_15 ib_dac vdd vdd pmos_slvt l=40n nfin=14

* cell steering by code[7:6]
* slvt 8 fins for about 20 mV at 17.5 uA with only 0.5 V of gate drive
Ntail_0 tail above0_76_n cell_0 vdd pmos_slvt l=20n nfin=8
Ncolumn_0 column_0 equal0_76_n cell_0 vdd pmos_slvt l=20n nfin=8
Ntail_1 tail above0_76_n cell_1 vdd pmos_slvt l=20n nfin=8
Ncolumn_1 column_1 equal0_76_n cell_1 vdd pmos_slvt l=20n nfin=8
Ntail_2 tail above0_76_n cell_2 vdd pmos_slvt l=20n nfin=8
Ncolumn_2 column_2 equal0_76_n cell_2 vdd pmos_slvt l=20n nfin=8
Ntail_3 tail above0_76_n cell_3 vdd pmos_slvt l=20n nfin=8
Ncolumn_3 column_3 equal0_76_n cell_3 vdd pmos_slvt l=20n nfin=8
Ntail_4 tail code7_n cell_4 vdd pmos_slvt l=20n nfin=8
Ncolumn_4 column_0 equal1_76_n cell_4 vdd pmos_slvt l=20n nfin=8
Nspill_4 spill equal0_76_n cell_4 vdd pmos_slvt l=20n nfin=8
Ntail_5 tail code7_n cell_5 vdd pmos_slvt l=20n nfin=8
Ncolumn_5 column_1 equal1_76_n cell_5 vdd pmos_slvt l=20n nfin=8
Nspill_5 spill equal0_76_n cell_5 vdd pmos_slvt l=20n nfin=8
Ntail_6 tail code7_n cell_6 vdd pmos_slvt l=20n nfin=8
Ncolumn_6 column_2 equal1_76_n cell_6 vdd pmos_slvt l=20n nfin=8
Nspill_6 spill equal0_76_n cell_6 vdd pmos_slvt l=20n nfin=8
Ntail_7 tail code7_n cell_7 vdd pmos_slvt l=20n nfin=8
Ncolumn_7 column_3 equal1_76_n cell_7 vdd pmos_slvt l=20n nfin=8
Nspill_7 spill equal0_76_n cell_7 vdd pmos_slvt l=20n nfin=8
Ntail_8 tail above2_76_n cell_8 vdd pmos_slvt l=20n nfin=8
Ncolumn_8 column_0 equal2_76_n cell_8 vdd pmos_slvt l=20n nfin=8
Nspill_8 spill code7 cell_8 vdd pmos_slvt l=20n nfin=8
Ntail_9 tail above2_76_n cell_9 vdd pmos_slvt l=20n nfin=8
Ncolumn_9 column_1 equal2_76_n cell_9 vdd pmos_slvt l=20n nfin=8
Nspill_9 spill code7 cell_9 vdd pmos_slvt l=20n nfin=8
Ntail_10 tail above2_76_n cell_10 vdd pmos_slvt l=20n nfin=8
Ncolumn_10 column_2 equal2_76_n cell_10 vdd pmos_slvt l=20n nfin=8
Nspill_10 spill code7 cell_10 vdd pmos_slvt l=20n nfin=8
Ntail_11 tail above2_76_n cell_11 vdd pmos_slvt l=20n nfin=8
Ncolumn_11 column_3 equal2_76_n cell_11 vdd pmos_slvt l=20n nfin=8
Nspill_11 spill code7 cell_11 vdd pmos_slvt l=20n nfin=8
Ncolumn_12 column_0 above2_76_n cell_12 vdd pmos_slvt l=20n nfin=8
Nspill_12 spill below3_76_n cell_12 vdd pmos_slvt l=20n nfin=8
Ncolumn_13 column_1 above2_76_n cell_13 vdd pmos_slvt l=20n nfin=8
Nspill_13 spill below3_76_n cell_13 vdd pmos_slvt l=20n nfin=8
Ncolumn_14 column_2 above2_76_n cell_14 vdd pmos_slvt l=20n nfin=8
Nspill_14 spill below3_76_n cell_14 vdd pmos_slvt l=20n nfin=8
Ncolumn_15 column_3 above2_76_n cell_15 vdd pmos_slvt l=20n nfin=8
Nspill_15 spill below3_76_n cell_15 vdd pmos_slvt l=20n nfin=8

* column steering by code[5:4]
Ntail_column_0 tail above0_54_n column_0 vdd pmos_slvt l=20n nfin=8
Nsplit_column_0 split equal0_54_n column_0 vdd pmos_slvt l=20n nfin=8
Ntail_column_1 tail code5_n column_1 vdd pmos_slvt l=20n nfin=8
Nsplit_column_1 split equal1_54_n column_1 vdd pmos_slvt l=20n nfin=8
Nspill_column_1 spill equal0_54_n column_1 vdd pmos_slvt l=20n nfin=8
Ntail_column_2 tail above2_54_n column_2 vdd pmos_slvt l=20n nfin=8
Nsplit_column_2 split equal2_54_n column_2 vdd pmos_slvt l=20n nfin=8
Nspill_column_2 spill code5 column_2 vdd pmos_slvt l=20n nfin=8
Nsplit_column_3 split above2_54_n column_3 vdd pmos_slvt l=20n nfin=8
Nspill_column_3 spill below3_54_n column_3 vdd pmos_slvt l=20n nfin=8

* slices of the split cell
* equal lvt 1 fin slices at 1.1 uA, slice 15 is always dumped
Nslice_0 slice_0 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_1 slice_1 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_2 slice_2 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_3 group_1 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_4 slice_4 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_5 slice_5 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_6 slice_6 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_7 group_2 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_8 slice_8 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_9 slice_9 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_10 slice_10 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_11 group_3 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_12 slice_12 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_13 slice_13 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_14 slice_14 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_15 dump slice_bias split vdd pmos_lvt l=20n nfin=1

* slice steering by code[1:0]
* slvt 4 fins so that every slice path drops the same few mV
Nfine_0 tail above0_10_n slice_0 vdd pmos_slvt l=20n nfin=4
Nrest_0 group_1 above0_10 slice_0 vdd pmos_slvt l=20n nfin=4
Nfine_1 tail code1_n slice_1 vdd pmos_slvt l=20n nfin=4
Nrest_1 group_1 code1 slice_1 vdd pmos_slvt l=20n nfin=4
Nfine_2 tail above2_10_n slice_2 vdd pmos_slvt l=20n nfin=4
Nrest_2 group_1 above2_10 slice_2 vdd pmos_slvt l=20n nfin=4
Nfine_4 group_1 above0_10_n slice_4 vdd pmos_slvt l=20n nfin=4
Nrest_4 group_2 above0_10 slice_4 vdd pmos_slvt l=20n nfin=4
Nfine_5 group_1 code1_n slice_5 vdd pmos_slvt l=20n nfin=4
Nrest_5 group_2 code1 slice_5 vdd pmos_slvt l=20n nfin=4
Nfine_6 group_1 above2_10_n slice_6 vdd pmos_slvt l=20n nfin=4
Nrest_6 group_2 above2_10 slice_6 vdd pmos_slvt l=20n nfin=4
Nfine_8 group_2 above0_10_n slice_8 vdd pmos_slvt l=20n nfin=4
Nrest_8 group_3 above0_10 slice_8 vdd pmos_slvt l=20n nfin=4
Nfine_9 group_2 code1_n slice_9 vdd pmos_slvt l=20n nfin=4
Nrest_9 group_3 code1 slice_9 vdd pmos_slvt l=20n nfin=4
Nfine_10 group_2 above2_10_n slice_10 vdd pmos_slvt l=20n nfin=4
Nrest_10 group_3 above2_10 slice_10 vdd pmos_slvt l=20n nfin=4
Nfine_12 group_3 above0_10_n slice_12 vdd pmos_slvt l=20n nfin=4
Nrest_12 dump above0_10 slice_12 vdd pmos_slvt l=20n nfin=4
Nfine_13 group_3 code1_n slice_13 vdd pmos_slvt l=20n nfin=4
Nrest_13 dump code1 slice_13 vdd pmos_slvt l=20n nfin=4
Nfine_14 group_3 above2_10_n slice_14 vdd pmos_slvt l=20n nfin=4
Nrest_14 dump above2_10 slice_14 vdd pmos_slvt l=20n nfin=4

* group steering by code[3:2]
* 8 fins since a group node carries up to four slices
Ntail_group_1 tail above0_32_n group_1 vdd pmos_slvt l=20n nfin=8
Ndump_group_1 dump above0_32 group_1 vdd pmos_slvt l=20n nfin=8
Ntail_group_2 tail code3_n group_2 vdd pmos_slvt l=20n nfin=8
Ndump_group_2 dump code3 group_2 vdd pmos_slvt l=20n nfin=8
Ntail_group_3 tail above2_32_n group_3 vdd pmos_slvt l=20n nfin=8
Ndump_group_3 dump above2_32 group_3 vdd pmos_slvt l=20n nfin=8

* decode gates are lvt 1 fin, with 2 fin pull-downs so that a pmos switch turns on faster than its partner turns off

* decode of code7 code6
Ninvert_code7_p code7_n code7 vdd vdd pmos_lvt l=20n nfin=1
Ninvert_code7_n code7_n code7 vss vss nmos_lvt l=20n nfin=2
Ninvert_code6_p code6_n code6 vdd vdd pmos_lvt l=20n nfin=1
Ninvert_code6_n code6_n code6 vss vss nmos_lvt l=20n nfin=2
Nabove0_76_pa above0_76_stack code7 vdd vdd pmos_lvt l=20n nfin=1
Nabove0_76_pb above0_76_n code6 above0_76_stack vdd pmos_lvt l=20n nfin=1
Nabove0_76_na above0_76_n code7 vss vss nmos_lvt l=20n nfin=2
Nabove0_76_nb above0_76_n code6 vss vss nmos_lvt l=20n nfin=2
Nequal0_76_p equal0_76_n above0_76_n vdd vdd pmos_lvt l=20n nfin=1
Nequal0_76_n equal0_76_n above0_76_n vss vss nmos_lvt l=20n nfin=2
Nequal1_76_pa equal1_76_n code7_n vdd vdd pmos_lvt l=20n nfin=1
Nequal1_76_pb equal1_76_n code6 vdd vdd pmos_lvt l=20n nfin=1
Nequal1_76_na equal1_76_n code7_n equal1_76_stack vss nmos_lvt l=20n nfin=2
Nequal1_76_nb equal1_76_stack code6 vss vss nmos_lvt l=20n nfin=2
Nequal2_76_pa equal2_76_n code7 vdd vdd pmos_lvt l=20n nfin=1
Nequal2_76_pb equal2_76_n code6_n vdd vdd pmos_lvt l=20n nfin=1
Nequal2_76_na equal2_76_n code7 equal2_76_stack vss nmos_lvt l=20n nfin=2
Nequal2_76_nb equal2_76_stack code6_n vss vss nmos_lvt l=20n nfin=2
Nabove2_76_pa above2_76_n code7 vdd vdd pmos_lvt l=20n nfin=1
Nabove2_76_pb above2_76_n code6 vdd vdd pmos_lvt l=20n nfin=1
Nabove2_76_na above2_76_n code7 above2_76_stack vss nmos_lvt l=20n nfin=2
Nabove2_76_nb above2_76_stack code6 vss vss nmos_lvt l=20n nfin=2
Nbelow3_76_p below3_76_n above2_76_n vdd vdd pmos_lvt l=20n nfin=1
Nbelow3_76_n below3_76_n above2_76_n vss vss nmos_lvt l=20n nfin=2

* decode of code5 code4
Ninvert_code5_p code5_n code5 vdd vdd pmos_lvt l=20n nfin=1
Ninvert_code5_n code5_n code5 vss vss nmos_lvt l=20n nfin=2
Ninvert_code4_p code4_n code4 vdd vdd pmos_lvt l=20n nfin=1
Ninvert_code4_n code4_n code4 vss vss nmos_lvt l=20n nfin=2
Nabove0_54_pa above0_54_stack code5 vdd vdd pmos_lvt l=20n nfin=1
Nabove0_54_pb above0_54_n code4 above0_54_stack vdd pmos_lvt l=20n nfin=1
Nabove0_54_na above0_54_n code5 vss vss nmos_lvt l=20n nfin=2
Nabove0_54_nb above0_54_n code4 vss vss nmos_lvt l=20n nfin=2
Nequal0_54_p equal0_54_n above0_54_n vdd vdd pmos_lvt l=20n nfin=1
Nequal0_54_n equal0_54_n above0_54_n vss vss nmos_lvt l=20n nfin=2
Nequal1_54_pa equal1_54_n code5_n vdd vdd pmos_lvt l=20n nfin=1
Nequal1_54_pb equal1_54_n code4 vdd vdd pmos_lvt l=20n nfin=1
Nequal1_54_na equal1_54_n code5_n equal1_54_stack vss nmos_lvt l=20n nfin=2
Nequal1_54_nb equal1_54_stack code4 vss vss nmos_lvt l=20n nfin=2
Nequal2_54_pa equal2_54_n code5 vdd vdd pmos_lvt l=20n nfin=1
Nequal2_54_pb equal2_54_n code4_n vdd vdd pmos_lvt l=20n nfin=1
Nequal2_54_na equal2_54_n code5 equal2_54_stack vss nmos_lvt l=20n nfin=2
Nequal2_54_nb equal2_54_stack code4_n vss vss nmos_lvt l=20n nfin=2
Nabove2_54_pa above2_54_n code5 vdd vdd pmos_lvt l=20n nfin=1
Nabove2_54_pb above2_54_n code4 vdd vdd pmos_lvt l=20n nfin=1
Nabove2_54_na above2_54_n code5 above2_54_stack vss nmos_lvt l=20n nfin=2
Nabove2_54_nb above2_54_stack code4 vss vss nmos_lvt l=20n nfin=2
Nbelow3_54_p below3_54_n above2_54_n vdd vdd pmos_lvt l=20n nfin=1
Nbelow3_54_n below3_54_n above2_54_n vss vss nmos_lvt l=20n nfin=2

* decode of code3 code2
Ninvert_code3_p code3_n code3 vdd vdd pmos_lvt l=20n nfin=1
Ninvert_code3_n code3_n code3 vss vss nmos_lvt l=20n nfin=2
Nabove0_32_pa above0_32_stack code3 vdd vdd pmos_lvt l=20n nfin=1
Nabove0_32_pb above0_32_n code2 above0_32_stack vdd pmos_lvt l=20n nfin=1
Nabove0_32_na above0_32_n code3 vss vss nmos_lvt l=20n nfin=2
Nabove0_32_nb above0_32_n code2 vss vss nmos_lvt l=20n nfin=2
Nabove0_32_p above0_32 above0_32_n vdd vdd pmos_lvt l=20n nfin=1
Nabove0_32_n above0_32 above0_32_n vss vss nmos_lvt l=20n nfin=2
Nabove2_32_pa above2_32_n code3 vdd vdd pmos_lvt l=20n nfin=1
Nabove2_32_pb above2_32_n code2 vdd vdd pmos_lvt l=20n nfin=1
Nabove2_32_na above2_32_n code3 above2_32_stack vss nmos_lvt l=20n nfin=2
Nabove2_32_nb above2_32_stack code2 vss vss nmos_lvt l=20n nfin=2
Nabove2_32_p above2_32 above2_32_n vdd vdd pmos_lvt l=20n nfin=1
Nabove2_32_n above2_32 above2_32_n vss vss nmos_lvt l=20n nfin=2

* decode of code1 code0
Ninvert_code1_p code1_n code1 vdd vdd pmos_lvt l=20n nfin=1
Ninvert_code1_n code1_n code1 vss vss nmos_lvt l=20n nfin=2
Nabove0_10_pa above0_10_stack code1 vdd vdd pmos_lvt l=20n nfin=1
Nabove0_10_pb above0_10_n code0 above0_10_stack vdd pmos_lvt l=20n nfin=1
Nabove0_10_na above0_10_n code1 vss vss nmos_lvt l=20n nfin=2
Nabove0_10_nb above0_10_n code0 vss vss nmos_lvt l=20n nfin=2
Nabove0_10_p above0_10 above0_10_n vdd vdd pmos_lvt l=20n nfin=1
Nabove0_10_n above0_10 above0_10_n vss vss nmos_lvt l=20n nfin=2
Nabove2_10_pa above2_10_n code1 vdd vdd pmos_lvt l=20n nfin=1
Nabove2_10_pb above2_10_n code0 vdd vdd pmos_lvt l=20n nfin=1
Nabove2_10_na above2_10_n code1 above2_10_stack vss nmos_lvt l=20n nfin=2
Nabove2_10_nb above2_10_stack code0 vss vss nmos_lvt l=20n nfin=2
Nabove2_10_p above2_10 above2_10_n vdd vdd pmos_lvt l=20n nfin=1
Nabove2_10_n above2_10 above2_10_n vss vss nmos_lvt l=20n nfin=2

* wiring
Cwire_0 slice_bias vss {cwire}
Cwire_1 dump vss {cwire}
Cwire_2 spill vss {cwire}
Cwire_3 split vss {cwire}
Cwire_4 cell_0 vss {cwire}
Cwire_5 cell_1 vss {cwire}
Cwire_6 cell_2 vss {cwire}
Cwire_7 cell_3 vss {cwire}
Cwire_8 cell_4 vss {cwire}
Cwire_9 cell_5 vss {cwire}
Cwire_10 cell_6 vss {cwire}
Cwire_11 cell_7 vss {cwire}
Cwire_12 cell_8 vss {cwire}
Cwire_13 cell_9 vss {cwire}
Cwire_14 cell_10 vss {cwire}
Cwire_15 cell_11 vss {cwire}
Cwire_16 cell_12 vss {cwire}
Cwire_17 cell_13 vss {cwire}
Cwire_18 cell_14 vss {cwire}
Cwire_19 cell_15 vss {cwire}
Cwire_20 column_0 vss {cwire}
Cwire_21 column_1 vss {cwire}
Cwire_22 column_2 vss {cwire}
Cwire_23 column_3 vss {cwire}
Cwire_24 group_1 vss {cwire}
Cwire_25 group_2 vss {cwire}
Cwire_26 group_3 vss {cwire}
Cwire_27 slice_0 vss {cwire}
Cwire_28 slice_1 vss {cwire}
Cwire_29 slice_2 vss {cwire}
Cwire_30 slice_4 vss {cwire}
Cwire_31 slice_5 vss {cwire}
Cwire_32 slice_6 vss {cwire}
Cwire_33 slice_8 vss {cwire}
Cwire_34 slice_9 vss {cwire}
Cwire_35 slice_10 vss {cwire}
Cwire_36 slice_12 vss {cwire}
Cwire_37 slice_13 vss {cwire}
Cwire_38 slice_14 vss {cwire}
Cwire_39 code7_n vss {cwire}
Cwire_40 code6_n vss {cwire}
Cwire_41 above0_76_n vss {cwire}
Cwire_42 above0_76_stack vss {cwire}
Cwire_43 equal0_76_n vss {cwire}
Cwire_44 equal1_76_n vss {cwire}
Cwire_45 equal1_76_stack vss {cwire}
Cwire_46 equal2_76_n vss {cwire}
Cwire_47 equal2_76_stack vss {cwire}
Cwire_48 above2_76_n vss {cwire}
Cwire_49 above2_76_stack vss {cwire}
Cwire_50 below3_76_n vss {cwire}
Cwire_51 code5_n vss {cwire}
Cwire_52 code4_n vss {cwire}
Cwire_53 above0_54_n vss {cwire}
Cwire_54 above0_54_stack vss {cwire}
Cwire_55 equal0_54_n vss {cwire}
Cwire_56 equal1_54_n vss {cwire}
Cwire_57 equal1_54_stack vss {cwire}
Cwire_58 equal2_54_n vss {cwire}
Cwire_59 equal2_54_stack vss {cwire}
Cwire_60 above2_54_n vss {cwire}
Cwire_61 above2_54_stack vss {cwire}
Cwire_62 below3_54_n vss {cwire}
Cwire_63 code3_n vss {cwire}
Cwire_64 above0_32_n vss {cwire}
Cwire_65 above0_32_stack vss {cwire}
Cwire_66 above0_32 vss {cwire}
Cwire_67 above2_32_n vss {cwire}
Cwire_68 above2_32_stack vss {cwire}
Cwire_69 above2_32 vss {cwire}
Cwire_70 code1_n vss {cwire}
Cwire_71 above0_10_n vss {cwire}
Cwire_72 above0_10_stack vss {cwire}
Cwire_73 above0_10 vss {cwire}
Cwire_74 above2_10_n vss {cwire}
Cwire_75 above2_10_stack vss {cwire}
Cwire_76 above2_10 vss {cwire}
.ends
