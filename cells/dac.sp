.subckt dac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac tail vdd vss

* reference
* The reference is one cell path (source, two switches held on, common-gate device), and ib_dac is taken
* below its common-gate device, so the reference source runs near the cells' drain voltage. The cells
* have only 0.04 to 0.08 V across them at the slow corner, and a plain diode would leave their copy ratio
* to the supply.
Nref reference ib_dac vdd vdd pmos_slvt l=40n nfin=8
* 8 of a cell's 20 fins, so a cell carries 2.5 ib_dac
Nref_switch reference_a vss reference vdd pmos_slvt l=20n nfin=12
Nref_series reference_b vss reference_a vdd pmos_slvt l=20n nfin=12
* the cells' 32-fin switches scaled to the reference current
Nref_cascode ib_dac slice_bias reference_b vdd pmos_lvt l=20n nfin=8

* level shift
Nbias_p nbias ib_dac vdd vdd pmos_slvt l=40n nfin=3
Nbias_n nbias nbias vss vss nmos_lvt l=20n nfin=4
Nshift slice_bias slice_bias tail vdd pmos_slvt l=20n nfin=12
Nshift_n slice_bias nbias vss vss nmos_lvt l=20n nfin=16
* slice_bias sits one slvt source-gate drop below the tail, so every common-gate device keeps 40 to 80 mV
* across it as the tail moves; about 2 ib_dac is drawn from the tail for it

* spill
Nspill_n spill spill vss vss nmos_rvt l=20n nfin=16
* any level well below the tail, because the off cascodes stay saturated above it

* dump
Nstand dump ib_dac vdd vdd pmos_slvt l=20n nfin=80
Nfollow vss slice_bias dump vdd pmos_slvt l=20n nfin=100
* nfollow matches the current density of nshift with the dump half full, so the dump follows the tail;
* nstand carries several cells so that the dumped slices move the dump by only a few mV

* unary sources
* 20 fins at double length for flicker noise
* An off cell goes to spill through its own common-gate device, so its drain stays within a switch drop of
* its level when on or split. A drain that jumps at a unary change kicks the shared gate line.
Nsource_0 cell_0 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_1 cell_1 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_2 cell_2 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_3 cell_3 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_4 cell_4 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_5 cell_5 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_6 cell_6 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_7 cell_7 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_8 cell_8 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_9 cell_9 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_10 cell_10 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_11 cell_11 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_12 cell_12 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_13 cell_13 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_14 cell_14 ib_dac vdd vdd pmos_slvt l=40n nfin=20
Nsource_15 cell_15 ib_dac vdd vdd pmos_slvt l=40n nfin=20

* cell steering by code[7:6]
* slvt 32 fins for about 10 mV at 45 uA with only 0.5 V of gate drive
* Every on path repeats the split path: a direct path adds nseries for the column switch, ncascode (16 fins)
* stands for the sixteen slices and nlevel (64 fins) for their 4-fin switches, so a cell gives the same
* current split or on.
Ntail_0 direct_0 above0_76_n cell_0 vdd pmos_slvt l=20n nfin=32
Nseries_0 lift_0 vss direct_0 vdd pmos_slvt l=20n nfin=32
Ncascode_0 level_0 slice_bias lift_0 vdd pmos_lvt l=20n nfin=16
Nlevel_0 tail vss level_0 vdd pmos_slvt l=20n nfin=64
Ncolumn_0 column_0 equal0_76_n cell_0 vdd pmos_slvt l=20n nfin=32
Ntail_1 direct_1 above0_76_n cell_1 vdd pmos_slvt l=20n nfin=32
Nseries_1 lift_1 vss direct_1 vdd pmos_slvt l=20n nfin=32
Ncascode_1 level_1 slice_bias lift_1 vdd pmos_lvt l=20n nfin=16
Nlevel_1 tail vss level_1 vdd pmos_slvt l=20n nfin=64
Ncolumn_1 column_1 equal0_76_n cell_1 vdd pmos_slvt l=20n nfin=32
Ntail_2 direct_2 above0_76_n cell_2 vdd pmos_slvt l=20n nfin=32
Nseries_2 lift_2 vss direct_2 vdd pmos_slvt l=20n nfin=32
Ncascode_2 level_2 slice_bias lift_2 vdd pmos_lvt l=20n nfin=16
Nlevel_2 tail vss level_2 vdd pmos_slvt l=20n nfin=64
Ncolumn_2 column_2 equal0_76_n cell_2 vdd pmos_slvt l=20n nfin=32
Ntail_3 direct_3 above0_76_n cell_3 vdd pmos_slvt l=20n nfin=32
Nseries_3 lift_3 vss direct_3 vdd pmos_slvt l=20n nfin=32
Ncascode_3 level_3 slice_bias lift_3 vdd pmos_lvt l=20n nfin=16
Nlevel_3 tail vss level_3 vdd pmos_slvt l=20n nfin=64
Ncolumn_3 column_3 equal0_76_n cell_3 vdd pmos_slvt l=20n nfin=32
Ntail_4 direct_4 code7_n cell_4 vdd pmos_slvt l=20n nfin=32
Nseries_4 lift_4 vss direct_4 vdd pmos_slvt l=20n nfin=32
Ncascode_4 level_4 slice_bias lift_4 vdd pmos_lvt l=20n nfin=16
Nlevel_4 tail vss level_4 vdd pmos_slvt l=20n nfin=64
Ncolumn_4 column_0 equal1_76_n cell_4 vdd pmos_slvt l=20n nfin=32
Nspill_4 off_4 equal0_76_n cell_4 vdd pmos_slvt l=20n nfin=32
Ncascode_off_4 spill slice_bias off_4 vdd pmos_lvt l=20n nfin=16
Ntail_5 direct_5 code7_n cell_5 vdd pmos_slvt l=20n nfin=32
Nseries_5 lift_5 vss direct_5 vdd pmos_slvt l=20n nfin=32
Ncascode_5 level_5 slice_bias lift_5 vdd pmos_lvt l=20n nfin=16
Nlevel_5 tail vss level_5 vdd pmos_slvt l=20n nfin=64
Ncolumn_5 column_1 equal1_76_n cell_5 vdd pmos_slvt l=20n nfin=32
Nspill_5 off_5 equal0_76_n cell_5 vdd pmos_slvt l=20n nfin=32
Ncascode_off_5 spill slice_bias off_5 vdd pmos_lvt l=20n nfin=16
Ntail_6 direct_6 code7_n cell_6 vdd pmos_slvt l=20n nfin=32
Nseries_6 lift_6 vss direct_6 vdd pmos_slvt l=20n nfin=32
Ncascode_6 level_6 slice_bias lift_6 vdd pmos_lvt l=20n nfin=16
Nlevel_6 tail vss level_6 vdd pmos_slvt l=20n nfin=64
Ncolumn_6 column_2 equal1_76_n cell_6 vdd pmos_slvt l=20n nfin=32
Nspill_6 off_6 equal0_76_n cell_6 vdd pmos_slvt l=20n nfin=32
Ncascode_off_6 spill slice_bias off_6 vdd pmos_lvt l=20n nfin=16
Ntail_7 direct_7 code7_n cell_7 vdd pmos_slvt l=20n nfin=32
Nseries_7 lift_7 vss direct_7 vdd pmos_slvt l=20n nfin=32
Ncascode_7 level_7 slice_bias lift_7 vdd pmos_lvt l=20n nfin=16
Nlevel_7 tail vss level_7 vdd pmos_slvt l=20n nfin=64
Ncolumn_7 column_3 equal1_76_n cell_7 vdd pmos_slvt l=20n nfin=32
Nspill_7 off_7 equal0_76_n cell_7 vdd pmos_slvt l=20n nfin=32
Ncascode_off_7 spill slice_bias off_7 vdd pmos_lvt l=20n nfin=16
Ntail_8 direct_8 above2_76_n cell_8 vdd pmos_slvt l=20n nfin=32
Nseries_8 lift_8 vss direct_8 vdd pmos_slvt l=20n nfin=32
Ncascode_8 level_8 slice_bias lift_8 vdd pmos_lvt l=20n nfin=16
Nlevel_8 tail vss level_8 vdd pmos_slvt l=20n nfin=64
Ncolumn_8 column_0 equal2_76_n cell_8 vdd pmos_slvt l=20n nfin=32
Nspill_8 off_8 code7 cell_8 vdd pmos_slvt l=20n nfin=32
Ncascode_off_8 spill slice_bias off_8 vdd pmos_lvt l=20n nfin=16
Ntail_9 direct_9 above2_76_n cell_9 vdd pmos_slvt l=20n nfin=32
Nseries_9 lift_9 vss direct_9 vdd pmos_slvt l=20n nfin=32
Ncascode_9 level_9 slice_bias lift_9 vdd pmos_lvt l=20n nfin=16
Nlevel_9 tail vss level_9 vdd pmos_slvt l=20n nfin=64
Ncolumn_9 column_1 equal2_76_n cell_9 vdd pmos_slvt l=20n nfin=32
Nspill_9 off_9 code7 cell_9 vdd pmos_slvt l=20n nfin=32
Ncascode_off_9 spill slice_bias off_9 vdd pmos_lvt l=20n nfin=16
Ntail_10 direct_10 above2_76_n cell_10 vdd pmos_slvt l=20n nfin=32
Nseries_10 lift_10 vss direct_10 vdd pmos_slvt l=20n nfin=32
Ncascode_10 level_10 slice_bias lift_10 vdd pmos_lvt l=20n nfin=16
Nlevel_10 tail vss level_10 vdd pmos_slvt l=20n nfin=64
Ncolumn_10 column_2 equal2_76_n cell_10 vdd pmos_slvt l=20n nfin=32
Nspill_10 off_10 code7 cell_10 vdd pmos_slvt l=20n nfin=32
Ncascode_off_10 spill slice_bias off_10 vdd pmos_lvt l=20n nfin=16
Ntail_11 direct_11 above2_76_n cell_11 vdd pmos_slvt l=20n nfin=32
Nseries_11 lift_11 vss direct_11 vdd pmos_slvt l=20n nfin=32
Ncascode_11 level_11 slice_bias lift_11 vdd pmos_lvt l=20n nfin=16
Nlevel_11 tail vss level_11 vdd pmos_slvt l=20n nfin=64
Ncolumn_11 column_3 equal2_76_n cell_11 vdd pmos_slvt l=20n nfin=32
Nspill_11 off_11 code7 cell_11 vdd pmos_slvt l=20n nfin=32
Ncascode_off_11 spill slice_bias off_11 vdd pmos_lvt l=20n nfin=16
Ncolumn_12 column_0 above2_76_n cell_12 vdd pmos_slvt l=20n nfin=32
Nspill_12 off_12 below3_76_n cell_12 vdd pmos_slvt l=20n nfin=32
Ncascode_off_12 spill slice_bias off_12 vdd pmos_lvt l=20n nfin=16
Ncolumn_13 column_1 above2_76_n cell_13 vdd pmos_slvt l=20n nfin=32
Nspill_13 off_13 below3_76_n cell_13 vdd pmos_slvt l=20n nfin=32
Ncascode_off_13 spill slice_bias off_13 vdd pmos_lvt l=20n nfin=16
Ncolumn_14 column_2 above2_76_n cell_14 vdd pmos_slvt l=20n nfin=32
Nspill_14 off_14 below3_76_n cell_14 vdd pmos_slvt l=20n nfin=32
Ncascode_off_14 spill slice_bias off_14 vdd pmos_lvt l=20n nfin=16
Ncolumn_15 column_3 above2_76_n cell_15 vdd pmos_slvt l=20n nfin=32
Nspill_15 off_15 below3_76_n cell_15 vdd pmos_slvt l=20n nfin=32
Ncascode_off_15 spill slice_bias off_15 vdd pmos_lvt l=20n nfin=16

* column steering by code[5:4]
Ntail_column_0 column_on_0 above0_54_n column_0 vdd pmos_slvt l=20n nfin=32
Ncascode_column_0 level_column_0 slice_bias column_on_0 vdd pmos_lvt l=20n nfin=16
Nlevel_column_0 tail vss level_column_0 vdd pmos_slvt l=20n nfin=64
Nsplit_column_0 split equal0_54_n column_0 vdd pmos_slvt l=20n nfin=32
Ntail_column_1 column_on_1 code5_n column_1 vdd pmos_slvt l=20n nfin=32
Ncascode_column_1 level_column_1 slice_bias column_on_1 vdd pmos_lvt l=20n nfin=16
Nlevel_column_1 tail vss level_column_1 vdd pmos_slvt l=20n nfin=64
Nsplit_column_1 split equal1_54_n column_1 vdd pmos_slvt l=20n nfin=32
Nspill_column_1 off_column_1 equal0_54_n column_1 vdd pmos_slvt l=20n nfin=32
Ncascode_off_column_1 spill slice_bias off_column_1 vdd pmos_lvt l=20n nfin=16
Ntail_column_2 column_on_2 above2_54_n column_2 vdd pmos_slvt l=20n nfin=32
Ncascode_column_2 level_column_2 slice_bias column_on_2 vdd pmos_lvt l=20n nfin=16
Nlevel_column_2 tail vss level_column_2 vdd pmos_slvt l=20n nfin=64
Nsplit_column_2 split equal2_54_n column_2 vdd pmos_slvt l=20n nfin=32
Nspill_column_2 off_column_2 code5 column_2 vdd pmos_slvt l=20n nfin=32
Ncascode_off_column_2 spill slice_bias off_column_2 vdd pmos_lvt l=20n nfin=16
Nsplit_column_3 split above2_54_n column_3 vdd pmos_slvt l=20n nfin=32
Nspill_column_3 off_column_3 below3_54_n column_3 vdd pmos_slvt l=20n nfin=32
Ncascode_off_column_3 spill slice_bias off_column_3 vdd pmos_lvt l=20n nfin=16

* slices of the split cell
* lvt 1 fin common-gate slices, one sixteenth of a cascode; slice 15 is always dumped
Nslice_0 slice_0 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_1 slice_1 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_2 slice_2 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_3 slice_3 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_4 slice_4 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_5 slice_5 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_6 slice_6 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_7 slice_7 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_8 slice_8 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_9 slice_9 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_10 slice_10 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_11 slice_11 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_12 slice_12 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_13 slice_13 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_14 slice_14 slice_bias split vdd pmos_lvt l=20n nfin=1
Nslice_15 slice_15 slice_bias split vdd pmos_lvt l=20n nfin=1

* slice steering, one switch pair a slice
* every slice reaches tail or dump through one 4-fin switch, because the slices run near triode
* at the slow corner and take their share by drain voltage
Nfine_0 tail low_0 slice_0 vdd pmos_slvt l=20n nfin=4
Nrest_0 dump high_0 slice_0 vdd pmos_slvt l=20n nfin=4
Nfine_1 tail low_1 slice_1 vdd pmos_slvt l=20n nfin=4
Nrest_1 dump high_1 slice_1 vdd pmos_slvt l=20n nfin=4
Nfine_2 tail low_2 slice_2 vdd pmos_slvt l=20n nfin=4
Nrest_2 dump high_2 slice_2 vdd pmos_slvt l=20n nfin=4
Nfine_3 tail above0_32_n slice_3 vdd pmos_slvt l=20n nfin=4
Nrest_3 dump above0_32 slice_3 vdd pmos_slvt l=20n nfin=4
Nfine_4 tail low_4 slice_4 vdd pmos_slvt l=20n nfin=4
Nrest_4 dump high_4 slice_4 vdd pmos_slvt l=20n nfin=4
Nfine_5 tail low_5 slice_5 vdd pmos_slvt l=20n nfin=4
Nrest_5 dump high_5 slice_5 vdd pmos_slvt l=20n nfin=4
Nfine_6 tail low_6 slice_6 vdd pmos_slvt l=20n nfin=4
Nrest_6 dump high_6 slice_6 vdd pmos_slvt l=20n nfin=4
Nfine_7 tail code3_n slice_7 vdd pmos_slvt l=20n nfin=4
Nrest_7 dump code3 slice_7 vdd pmos_slvt l=20n nfin=4
Nfine_8 tail low_8 slice_8 vdd pmos_slvt l=20n nfin=4
Nrest_8 dump high_8 slice_8 vdd pmos_slvt l=20n nfin=4
Nfine_9 tail low_9 slice_9 vdd pmos_slvt l=20n nfin=4
Nrest_9 dump high_9 slice_9 vdd pmos_slvt l=20n nfin=4
Nfine_10 tail low_10 slice_10 vdd pmos_slvt l=20n nfin=4
Nrest_10 dump high_10 slice_10 vdd pmos_slvt l=20n nfin=4
Nfine_11 tail above2_32_n slice_11 vdd pmos_slvt l=20n nfin=4
Nrest_11 dump above2_32 slice_11 vdd pmos_slvt l=20n nfin=4
Nfine_12 tail low_12 slice_12 vdd pmos_slvt l=20n nfin=4
Nrest_12 dump high_12 slice_12 vdd pmos_slvt l=20n nfin=4
Nfine_13 tail low_13 slice_13 vdd pmos_slvt l=20n nfin=4
Nrest_13 dump high_13 slice_13 vdd pmos_slvt l=20n nfin=4
Nfine_14 tail low_14 slice_14 vdd pmos_slvt l=20n nfin=4
Nrest_14 dump high_14 slice_14 vdd pmos_slvt l=20n nfin=4
Nrest_15 dump vss slice_15 vdd pmos_slvt l=20n nfin=4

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


* slice thermometer, high_j is code[3:0] > j and low_j its complement
Nlow_0_pa low_0_stack above0_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_0_pb low_0 above0_10 low_0_stack vdd pmos_lvt l=20n nfin=1
Nlow_0_na low_0 above0_32 vss vss nmos_lvt l=20n nfin=2
Nlow_0_nb low_0 above0_10 vss vss nmos_lvt l=20n nfin=2
Nhigh_0_p high_0 low_0 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_0_n high_0 low_0 vss vss nmos_lvt l=20n nfin=2
Nlow_1_pa low_1_stack above0_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_1_pb low_1 code1 low_1_stack vdd pmos_lvt l=20n nfin=1
Nlow_1_na low_1 above0_32 vss vss nmos_lvt l=20n nfin=2
Nlow_1_nb low_1 code1 vss vss nmos_lvt l=20n nfin=2
Nhigh_1_p high_1 low_1 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_1_n high_1 low_1 vss vss nmos_lvt l=20n nfin=2
Nlow_2_pa low_2_stack above0_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_2_pb low_2 above2_10 low_2_stack vdd pmos_lvt l=20n nfin=1
Nlow_2_na low_2 above0_32 vss vss nmos_lvt l=20n nfin=2
Nlow_2_nb low_2 above2_10 vss vss nmos_lvt l=20n nfin=2
Nhigh_2_p high_2 low_2 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_2_n high_2 low_2 vss vss nmos_lvt l=20n nfin=2
Nlow_4_pa low_4_stack code3 vdd vdd pmos_lvt l=20n nfin=1
Nlow_4_pb low_4 above0_32 low_4_stack vdd pmos_lvt l=20n nfin=1
Nlow_4_pc low_4 above0_10 low_4_stack vdd pmos_lvt l=20n nfin=1
Nlow_4_na low_4 code3 vss vss nmos_lvt l=20n nfin=2
Nlow_4_nb low_4 above0_32 low_4_mid vss nmos_lvt l=20n nfin=2
Nlow_4_nc low_4_mid above0_10 vss vss nmos_lvt l=20n nfin=2
Nhigh_4_p high_4 low_4 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_4_n high_4 low_4 vss vss nmos_lvt l=20n nfin=2
Nlow_5_pa low_5_stack code3 vdd vdd pmos_lvt l=20n nfin=1
Nlow_5_pb low_5 above0_32 low_5_stack vdd pmos_lvt l=20n nfin=1
Nlow_5_pc low_5 code1 low_5_stack vdd pmos_lvt l=20n nfin=1
Nlow_5_na low_5 code3 vss vss nmos_lvt l=20n nfin=2
Nlow_5_nb low_5 above0_32 low_5_mid vss nmos_lvt l=20n nfin=2
Nlow_5_nc low_5_mid code1 vss vss nmos_lvt l=20n nfin=2
Nhigh_5_p high_5 low_5 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_5_n high_5 low_5 vss vss nmos_lvt l=20n nfin=2
Nlow_6_pa low_6_stack code3 vdd vdd pmos_lvt l=20n nfin=1
Nlow_6_pb low_6 above0_32 low_6_stack vdd pmos_lvt l=20n nfin=1
Nlow_6_pc low_6 above2_10 low_6_stack vdd pmos_lvt l=20n nfin=1
Nlow_6_na low_6 code3 vss vss nmos_lvt l=20n nfin=2
Nlow_6_nb low_6 above0_32 low_6_mid vss nmos_lvt l=20n nfin=2
Nlow_6_nc low_6_mid above2_10 vss vss nmos_lvt l=20n nfin=2
Nhigh_6_p high_6 low_6 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_6_n high_6 low_6 vss vss nmos_lvt l=20n nfin=2
Nlow_8_pa low_8_stack above2_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_8_pb low_8 code3 low_8_stack vdd pmos_lvt l=20n nfin=1
Nlow_8_pc low_8 above0_10 low_8_stack vdd pmos_lvt l=20n nfin=1
Nlow_8_na low_8 above2_32 vss vss nmos_lvt l=20n nfin=2
Nlow_8_nb low_8 code3 low_8_mid vss nmos_lvt l=20n nfin=2
Nlow_8_nc low_8_mid above0_10 vss vss nmos_lvt l=20n nfin=2
Nhigh_8_p high_8 low_8 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_8_n high_8 low_8 vss vss nmos_lvt l=20n nfin=2
Nlow_9_pa low_9_stack above2_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_9_pb low_9 code3 low_9_stack vdd pmos_lvt l=20n nfin=1
Nlow_9_pc low_9 code1 low_9_stack vdd pmos_lvt l=20n nfin=1
Nlow_9_na low_9 above2_32 vss vss nmos_lvt l=20n nfin=2
Nlow_9_nb low_9 code3 low_9_mid vss nmos_lvt l=20n nfin=2
Nlow_9_nc low_9_mid code1 vss vss nmos_lvt l=20n nfin=2
Nhigh_9_p high_9 low_9 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_9_n high_9 low_9 vss vss nmos_lvt l=20n nfin=2
Nlow_10_pa low_10_stack above2_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_10_pb low_10 code3 low_10_stack vdd pmos_lvt l=20n nfin=1
Nlow_10_pc low_10 above2_10 low_10_stack vdd pmos_lvt l=20n nfin=1
Nlow_10_na low_10 above2_32 vss vss nmos_lvt l=20n nfin=2
Nlow_10_nb low_10 code3 low_10_mid vss nmos_lvt l=20n nfin=2
Nlow_10_nc low_10_mid above2_10 vss vss nmos_lvt l=20n nfin=2
Nhigh_10_p high_10 low_10 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_10_n high_10 low_10 vss vss nmos_lvt l=20n nfin=2
Nlow_12_pa low_12 above2_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_12_pb low_12 above0_10 vdd vdd pmos_lvt l=20n nfin=1
Nlow_12_na low_12 above2_32 low_12_mid vss nmos_lvt l=20n nfin=2
Nlow_12_nb low_12_mid above0_10 vss vss nmos_lvt l=20n nfin=2
Nhigh_12_p high_12 low_12 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_12_n high_12 low_12 vss vss nmos_lvt l=20n nfin=2
Nlow_13_pa low_13 above2_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_13_pb low_13 code1 vdd vdd pmos_lvt l=20n nfin=1
Nlow_13_na low_13 above2_32 low_13_mid vss nmos_lvt l=20n nfin=2
Nlow_13_nb low_13_mid code1 vss vss nmos_lvt l=20n nfin=2
Nhigh_13_p high_13 low_13 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_13_n high_13 low_13 vss vss nmos_lvt l=20n nfin=2
Nlow_14_pa low_14 above2_32 vdd vdd pmos_lvt l=20n nfin=1
Nlow_14_pb low_14 above2_10 vdd vdd pmos_lvt l=20n nfin=1
Nlow_14_na low_14 above2_32 low_14_mid vss nmos_lvt l=20n nfin=2
Nlow_14_nb low_14_mid above2_10 vss vss nmos_lvt l=20n nfin=2
Nhigh_14_p high_14 low_14 vdd vdd pmos_lvt l=20n nfin=1
Nhigh_14_n high_14 low_14 vss vss nmos_lvt l=20n nfin=2

* wiring
Cwire_0 slice_bias vss {cwire}
Cwire_nbias nbias vss {cwire}
Cwire_1 dump vss {cwire}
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
Cwire_63 code3_n vss {cwire}
Cwire_64 above0_32_n vss {cwire}
Cwire_65 above0_32_stack vss {cwire}
Cwire_66 above0_32 vss {cwire}
Cwire_67 above2_32_n vss {cwire}
Cwire_68 above2_32_stack vss {cwire}
Cwire_69 above2_32 vss {cwire}
Cwire_71 above0_10_n vss {cwire}
Cwire_72 above0_10_stack vss {cwire}
Cwire_73 above0_10 vss {cwire}
Cwire_74 above2_10_n vss {cwire}
Cwire_75 above2_10_stack vss {cwire}
Cwire_76 above2_10 vss {cwire}
Cwire_78 direct_0 vss {cwire}
Cwire_79 direct_1 vss {cwire}
Cwire_80 direct_2 vss {cwire}
Cwire_81 direct_3 vss {cwire}
Cwire_82 direct_4 vss {cwire}
Cwire_83 direct_5 vss {cwire}
Cwire_84 direct_6 vss {cwire}
Cwire_85 direct_7 vss {cwire}
Cwire_86 direct_8 vss {cwire}
Cwire_87 direct_9 vss {cwire}
Cwire_88 direct_10 vss {cwire}
Cwire_89 direct_11 vss {cwire}
Cwire_90 lift_0 vss {cwire}
Cwire_91 lift_1 vss {cwire}
Cwire_92 lift_2 vss {cwire}
Cwire_93 lift_3 vss {cwire}
Cwire_94 lift_4 vss {cwire}
Cwire_95 lift_5 vss {cwire}
Cwire_96 lift_6 vss {cwire}
Cwire_97 lift_7 vss {cwire}
Cwire_98 lift_8 vss {cwire}
Cwire_99 lift_9 vss {cwire}
Cwire_100 lift_10 vss {cwire}
Cwire_101 lift_11 vss {cwire}
Cwire_102 column_on_0 vss {cwire}
Cwire_103 column_on_1 vss {cwire}
Cwire_104 column_on_2 vss {cwire}
Cwire_105 high_0 vss {cwire}
Cwire_106 high_1 vss {cwire}
Cwire_107 high_10 vss {cwire}
Cwire_108 high_12 vss {cwire}
Cwire_109 high_13 vss {cwire}
Cwire_110 high_14 vss {cwire}
Cwire_111 high_2 vss {cwire}
Cwire_112 high_4 vss {cwire}
Cwire_113 high_5 vss {cwire}
Cwire_114 high_6 vss {cwire}
Cwire_115 high_8 vss {cwire}
Cwire_116 high_9 vss {cwire}
Cwire_117 level_0 vss {cwire}
Cwire_118 level_1 vss {cwire}
Cwire_119 level_10 vss {cwire}
Cwire_120 level_11 vss {cwire}
Cwire_121 level_2 vss {cwire}
Cwire_122 level_3 vss {cwire}
Cwire_123 level_4 vss {cwire}
Cwire_124 level_5 vss {cwire}
Cwire_125 level_6 vss {cwire}
Cwire_126 level_7 vss {cwire}
Cwire_127 level_8 vss {cwire}
Cwire_128 level_9 vss {cwire}
Cwire_129 level_column_0 vss {cwire}
Cwire_130 level_column_1 vss {cwire}
Cwire_131 level_column_2 vss {cwire}
Cwire_132 low_0 vss {cwire}
Cwire_133 low_0_stack vss {cwire}
Cwire_134 low_1 vss {cwire}
Cwire_135 low_10 vss {cwire}
Cwire_136 low_10_mid vss {cwire}
Cwire_137 low_10_stack vss {cwire}
Cwire_138 low_12 vss {cwire}
Cwire_139 low_12_mid vss {cwire}
Cwire_140 low_13 vss {cwire}
Cwire_141 low_13_mid vss {cwire}
Cwire_142 low_14 vss {cwire}
Cwire_143 low_14_mid vss {cwire}
Cwire_144 low_1_stack vss {cwire}
Cwire_145 low_2 vss {cwire}
Cwire_146 low_2_stack vss {cwire}
Cwire_147 low_4 vss {cwire}
Cwire_148 low_4_mid vss {cwire}
Cwire_149 low_4_stack vss {cwire}
Cwire_150 low_5 vss {cwire}
Cwire_151 low_5_mid vss {cwire}
Cwire_152 low_5_stack vss {cwire}
Cwire_153 low_6 vss {cwire}
Cwire_154 low_6_mid vss {cwire}
Cwire_155 low_6_stack vss {cwire}
Cwire_156 low_8 vss {cwire}
Cwire_157 low_8_mid vss {cwire}
Cwire_158 low_8_stack vss {cwire}
Cwire_159 low_9 vss {cwire}
Cwire_160 low_9_mid vss {cwire}
Cwire_161 low_9_stack vss {cwire}
Cwire_162 slice_11 vss {cwire}
Cwire_163 slice_15 vss {cwire}
Cwire_164 slice_3 vss {cwire}
Cwire_165 slice_7 vss {cwire}
Cwire_spill spill vss {cwire}
Cwire_below3_76_n below3_76_n vss {cwire}
Cwire_below3_54_n below3_54_n vss {cwire}
Cwire_off_4 off_4 vss {cwire}
Cwire_off_5 off_5 vss {cwire}
Cwire_off_6 off_6 vss {cwire}
Cwire_off_7 off_7 vss {cwire}
Cwire_off_8 off_8 vss {cwire}
Cwire_off_9 off_9 vss {cwire}
Cwire_off_10 off_10 vss {cwire}
Cwire_off_11 off_11 vss {cwire}
Cwire_off_12 off_12 vss {cwire}
Cwire_off_13 off_13 vss {cwire}
Cwire_off_14 off_14 vss {cwire}
Cwire_off_15 off_15 vss {cwire}
Cwire_off_column_1 off_column_1 vss {cwire}
Cwire_off_column_2 off_column_2 vss {cwire}
Cwire_off_column_3 off_column_3 vss {cwire}
.ends
