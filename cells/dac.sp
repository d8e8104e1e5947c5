.subckt dac code0 code1 code2 code3 code4 code5 code6 code7 ib_dac tail vdd vss

* reference
Nref_p ib_dac ib_dac vdd vdd pmos_slvt l=40n nfin=16
* slvt double length at 1.25 uA a fin, weak inversion for 0.1 V of headroom
Cref ib_dac vdd {100e-15*cscale}
* holds the cell gates still while switches change at a carry
Ngate_p slice_bias ib_dac vdd vdd pmos_slvt l=40n nfin=4
Ngate_n slice_bias slice_bias vss vss nmos_rvt l=20n nfin=1
* rvt diode at 5 uA holds the slice gates near 0.4 V

* unary cells
Ncell_0 cell_0 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_1 cell_1 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_2 cell_2 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_3 cell_3 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_4 cell_4 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_5 cell_5 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_6 cell_6 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_7 cell_7 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_8 cell_8 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_9 cell_9 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_10 cell_10 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_11 cell_11 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_12 cell_12 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_13 cell_13 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_14 cell_14 ib_dac vdd vdd pmos_slvt l=40n nfin=10
Ncell_15 cell_15 ib_dac vdd vdd pmos_slvt l=40n nfin=10
* 10 of the 16 reference fins, 12.5 uA a cell
Non_0 tail therm_n_1 cell_0 vdd pmos_lvt l=20n nfin=2
Nsplit_0 split therm_1 cell_0 vdd pmos_lvt l=20n nfin=2
Non_1 tail therm_n_2 cell_1 vdd pmos_lvt l=20n nfin=2
Nsplit_1 split split_n_1 cell_1 vdd pmos_lvt l=20n nfin=2
Noff_1 vss therm_1 cell_1 vdd pmos_lvt l=20n nfin=2
Non_2 tail therm_n_3 cell_2 vdd pmos_lvt l=20n nfin=2
Nsplit_2 split split_n_2 cell_2 vdd pmos_lvt l=20n nfin=2
Noff_2 vss therm_2 cell_2 vdd pmos_lvt l=20n nfin=2
Non_3 tail therm_n_4 cell_3 vdd pmos_lvt l=20n nfin=2
Nsplit_3 split split_n_3 cell_3 vdd pmos_lvt l=20n nfin=2
Noff_3 vss therm_3 cell_3 vdd pmos_lvt l=20n nfin=2
Non_4 tail therm_n_5 cell_4 vdd pmos_lvt l=20n nfin=2
Nsplit_4 split split_n_4 cell_4 vdd pmos_lvt l=20n nfin=2
Noff_4 vss therm_4 cell_4 vdd pmos_lvt l=20n nfin=2
Non_5 tail therm_n_6 cell_5 vdd pmos_lvt l=20n nfin=2
Nsplit_5 split split_n_5 cell_5 vdd pmos_lvt l=20n nfin=2
Noff_5 vss therm_5 cell_5 vdd pmos_lvt l=20n nfin=2
Non_6 tail therm_n_7 cell_6 vdd pmos_lvt l=20n nfin=2
Nsplit_6 split split_n_6 cell_6 vdd pmos_lvt l=20n nfin=2
Noff_6 vss therm_6 cell_6 vdd pmos_lvt l=20n nfin=2
Non_7 tail therm_n_8 cell_7 vdd pmos_lvt l=20n nfin=2
Nsplit_7 split split_n_7 cell_7 vdd pmos_lvt l=20n nfin=2
Noff_7 vss therm_7 cell_7 vdd pmos_lvt l=20n nfin=2
Non_8 tail therm_n_9 cell_8 vdd pmos_lvt l=20n nfin=2
Nsplit_8 split split_n_8 cell_8 vdd pmos_lvt l=20n nfin=2
Noff_8 vss code7 cell_8 vdd pmos_lvt l=20n nfin=2
Non_9 tail therm_n_10 cell_9 vdd pmos_lvt l=20n nfin=2
Nsplit_9 split split_n_9 cell_9 vdd pmos_lvt l=20n nfin=2
Noff_9 vss therm_9 cell_9 vdd pmos_lvt l=20n nfin=2
Non_10 tail therm_n_11 cell_10 vdd pmos_lvt l=20n nfin=2
Nsplit_10 split split_n_10 cell_10 vdd pmos_lvt l=20n nfin=2
Noff_10 vss therm_10 cell_10 vdd pmos_lvt l=20n nfin=2
Non_11 tail therm_n_12 cell_11 vdd pmos_lvt l=20n nfin=2
Nsplit_11 split split_n_11 cell_11 vdd pmos_lvt l=20n nfin=2
Noff_11 vss therm_11 cell_11 vdd pmos_lvt l=20n nfin=2
Non_12 tail therm_n_13 cell_12 vdd pmos_lvt l=20n nfin=2
Nsplit_12 split split_n_12 cell_12 vdd pmos_lvt l=20n nfin=2
Noff_12 vss therm_12 cell_12 vdd pmos_lvt l=20n nfin=2
Non_13 tail therm_n_14 cell_13 vdd pmos_lvt l=20n nfin=2
Nsplit_13 split split_n_13 cell_13 vdd pmos_lvt l=20n nfin=2
Noff_13 vss therm_13 cell_13 vdd pmos_lvt l=20n nfin=2
Non_14 tail therm_n_15 cell_14 vdd pmos_lvt l=20n nfin=2
Nsplit_14 split split_n_14 cell_14 vdd pmos_lvt l=20n nfin=2
Noff_14 vss therm_14 cell_14 vdd pmos_lvt l=20n nfin=2
Nsplit_15 split therm_n_15 cell_15 vdd pmos_lvt l=20n nfin=2
Noff_15 vss therm_15 cell_15 vdd pmos_lvt l=20n nfin=2
* lvt 2 fin switches, a few mV across them when on

* divider of the split cell
Nslice_0 dump slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_1 group_1 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_2 group_2 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_3 group_2 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_4 group_4 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_5 group_4 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_6 group_4 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_7 group_4 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_8 group_8 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_9 group_8 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_10 group_8 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_11 group_8 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_12 group_8 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_13 group_8 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_14 group_8 slice_bias split vdd pmos_slvt l=20n nfin=1
Nslice_15 group_8 slice_bias split vdd pmos_slvt l=20n nfin=1
* equal 1 fin slices, slice 0 always dumped
Nlow_on_0 tail low_n_0 group_1 vdd pmos_lvt l=20n nfin=1
Nlow_off_0 dump code0 group_1 vdd pmos_lvt l=20n nfin=1
Nlow_on_1 tail low_n_1 group_2 vdd pmos_lvt l=20n nfin=1
Nlow_off_1 dump code1 group_2 vdd pmos_lvt l=20n nfin=1
Nlow_on_2 tail low_n_2 group_4 vdd pmos_lvt l=20n nfin=1
Nlow_off_2 dump code2 group_4 vdd pmos_lvt l=20n nfin=1
Nlow_on_3 tail low_n_3 group_8 vdd pmos_lvt l=20n nfin=1
Nlow_off_3 dump code3 group_8 vdd pmos_lvt l=20n nfin=1
Nhold_p dump ib_dac vdd vdd pmos_slvt l=40n nfin=16
Nhold_n dump dump vss vss nmos_rvt l=20n nfin=2
* rvt diode with 20 uA standing holds the dump near the tail level and keeps it stiff

* thermometer decode of code[7:4]
Xhalf_or vss vdd code4 code5 low_any OR2x2_ASAP7_75t_R
Xhalf_and vss vdd code4 code5 low_both AND2x2_ASAP7_75t_R
Xthree_1 vss vdd low_any code6 three_1 OR2x2_ASAP7_75t_R
Xthree_2 vss vdd code5 code6 three_2 OR2x2_ASAP7_75t_R
Xthree_3 vss vdd low_both code6 three_3 OR2x2_ASAP7_75t_R
Xthree_5 vss vdd low_any code6 three_5 AND2x2_ASAP7_75t_R
Xthree_6 vss vdd code5 code6 three_6 AND2x2_ASAP7_75t_R
Xthree_7 vss vdd low_both code6 three_7 AND2x2_ASAP7_75t_R
Xtherm_1 vss vdd three_1 code7 therm_1 OR2x2_ASAP7_75t_R
Xtherm_2 vss vdd three_2 code7 therm_2 OR2x2_ASAP7_75t_R
Xtherm_3 vss vdd three_3 code7 therm_3 OR2x2_ASAP7_75t_R
Xtherm_4 vss vdd code6 code7 therm_4 OR2x2_ASAP7_75t_R
Xtherm_5 vss vdd three_5 code7 therm_5 OR2x2_ASAP7_75t_R
Xtherm_6 vss vdd three_6 code7 therm_6 OR2x2_ASAP7_75t_R
Xtherm_7 vss vdd three_7 code7 therm_7 OR2x2_ASAP7_75t_R
Xtherm_9 vss vdd three_1 code7 therm_9 AND2x2_ASAP7_75t_R
Xtherm_10 vss vdd three_2 code7 therm_10 AND2x2_ASAP7_75t_R
Xtherm_11 vss vdd three_3 code7 therm_11 AND2x2_ASAP7_75t_R
Xtherm_12 vss vdd code6 code7 therm_12 AND2x2_ASAP7_75t_R
Xtherm_13 vss vdd three_5 code7 therm_13 AND2x2_ASAP7_75t_R
Xtherm_14 vss vdd three_6 code7 therm_14 AND2x2_ASAP7_75t_R
Xtherm_15 vss vdd three_7 code7 therm_15 AND2x2_ASAP7_75t_R
Xtherm_n_1 vss vdd therm_1 therm_n_1 INVx1_ASAP7_75t_R
Xtherm_n_2 vss vdd therm_2 therm_n_2 INVx1_ASAP7_75t_R
Xtherm_n_3 vss vdd therm_3 therm_n_3 INVx1_ASAP7_75t_R
Xtherm_n_4 vss vdd therm_4 therm_n_4 INVx1_ASAP7_75t_R
Xtherm_n_5 vss vdd therm_5 therm_n_5 INVx1_ASAP7_75t_R
Xtherm_n_6 vss vdd therm_6 therm_n_6 INVx1_ASAP7_75t_R
Xtherm_n_7 vss vdd therm_7 therm_n_7 INVx1_ASAP7_75t_R
Xtherm_n_8 vss vdd code7 therm_n_8 INVx1_ASAP7_75t_R
Xtherm_n_9 vss vdd therm_9 therm_n_9 INVx1_ASAP7_75t_R
Xtherm_n_10 vss vdd therm_10 therm_n_10 INVx1_ASAP7_75t_R
Xtherm_n_11 vss vdd therm_11 therm_n_11 INVx1_ASAP7_75t_R
Xtherm_n_12 vss vdd therm_12 therm_n_12 INVx1_ASAP7_75t_R
Xtherm_n_13 vss vdd therm_13 therm_n_13 INVx1_ASAP7_75t_R
Xtherm_n_14 vss vdd therm_14 therm_n_14 INVx1_ASAP7_75t_R
Xtherm_n_15 vss vdd therm_15 therm_n_15 INVx1_ASAP7_75t_R

* split drives, low turns a switch on
Xsplit_1 vss vdd therm_1 therm_n_2 split_n_1 NAND2xp33_ASAP7_75t_R
Xsplit_2 vss vdd therm_2 therm_n_3 split_n_2 NAND2xp33_ASAP7_75t_R
Xsplit_3 vss vdd therm_3 therm_n_4 split_n_3 NAND2xp33_ASAP7_75t_R
Xsplit_4 vss vdd therm_4 therm_n_5 split_n_4 NAND2xp33_ASAP7_75t_R
Xsplit_5 vss vdd therm_5 therm_n_6 split_n_5 NAND2xp33_ASAP7_75t_R
Xsplit_6 vss vdd therm_6 therm_n_7 split_n_6 NAND2xp33_ASAP7_75t_R
Xsplit_7 vss vdd therm_7 therm_n_8 split_n_7 NAND2xp33_ASAP7_75t_R
Xsplit_8 vss vdd code7 therm_n_9 split_n_8 NAND2xp33_ASAP7_75t_R
Xsplit_9 vss vdd therm_9 therm_n_10 split_n_9 NAND2xp33_ASAP7_75t_R
Xsplit_10 vss vdd therm_10 therm_n_11 split_n_10 NAND2xp33_ASAP7_75t_R
Xsplit_11 vss vdd therm_11 therm_n_12 split_n_11 NAND2xp33_ASAP7_75t_R
Xsplit_12 vss vdd therm_12 therm_n_13 split_n_12 NAND2xp33_ASAP7_75t_R
Xsplit_13 vss vdd therm_13 therm_n_14 split_n_13 NAND2xp33_ASAP7_75t_R
Xsplit_14 vss vdd therm_14 therm_n_15 split_n_14 NAND2xp33_ASAP7_75t_R
Xlow_0 vss vdd code0 low_n_0 INVx1_ASAP7_75t_R
Xlow_1 vss vdd code1 low_n_1 INVx1_ASAP7_75t_R
Xlow_2 vss vdd code2 low_n_2 INVx1_ASAP7_75t_R
Xlow_3 vss vdd code3 low_n_3 INVx1_ASAP7_75t_R

Cw1 slice_bias vss {cwire}
Cw2 split vss {cwire}
Cw3 dump vss {cwire}
Cw4 cell_0 vss {cwire}
Cw5 cell_1 vss {cwire}
Cw6 cell_2 vss {cwire}
Cw7 cell_3 vss {cwire}
Cw8 cell_4 vss {cwire}
Cw9 cell_5 vss {cwire}
Cw10 cell_6 vss {cwire}
Cw11 cell_7 vss {cwire}
Cw12 cell_8 vss {cwire}
Cw13 cell_9 vss {cwire}
Cw14 cell_10 vss {cwire}
Cw15 cell_11 vss {cwire}
Cw16 cell_12 vss {cwire}
Cw17 cell_13 vss {cwire}
Cw18 cell_14 vss {cwire}
Cw19 cell_15 vss {cwire}
Cw20 group_1 vss {cwire}
Cw21 group_2 vss {cwire}
Cw22 group_4 vss {cwire}
Cw23 group_8 vss {cwire}
Cw24 low_any vss {cwire}
Cw25 low_both vss {cwire}
Cw26 three_1 vss {cwire}
Cw27 three_2 vss {cwire}
Cw28 three_3 vss {cwire}
Cw29 three_5 vss {cwire}
Cw30 three_6 vss {cwire}
Cw31 three_7 vss {cwire}
Cw32 therm_1 vss {cwire}
Cw33 therm_2 vss {cwire}
Cw34 therm_3 vss {cwire}
Cw35 therm_4 vss {cwire}
Cw36 therm_5 vss {cwire}
Cw37 therm_6 vss {cwire}
Cw38 therm_7 vss {cwire}
Cw39 therm_9 vss {cwire}
Cw40 therm_10 vss {cwire}
Cw41 therm_11 vss {cwire}
Cw42 therm_12 vss {cwire}
Cw43 therm_13 vss {cwire}
Cw44 therm_14 vss {cwire}
Cw45 therm_15 vss {cwire}
Cw46 therm_n_1 vss {cwire}
Cw47 therm_n_2 vss {cwire}
Cw48 therm_n_3 vss {cwire}
Cw49 therm_n_4 vss {cwire}
Cw50 therm_n_5 vss {cwire}
Cw51 therm_n_6 vss {cwire}
Cw52 therm_n_7 vss {cwire}
Cw53 therm_n_8 vss {cwire}
Cw54 therm_n_9 vss {cwire}
Cw55 therm_n_10 vss {cwire}
Cw56 therm_n_11 vss {cwire}
Cw57 therm_n_12 vss {cwire}
Cw58 therm_n_13 vss {cwire}
Cw59 therm_n_14 vss {cwire}
Cw60 therm_n_15 vss {cwire}
Cw61 split_n_1 vss {cwire}
Cw62 split_n_2 vss {cwire}
Cw63 split_n_3 vss {cwire}
Cw64 split_n_4 vss {cwire}
Cw65 split_n_5 vss {cwire}
Cw66 split_n_6 vss {cwire}
Cw67 split_n_7 vss {cwire}
Cw68 split_n_8 vss {cwire}
Cw69 split_n_9 vss {cwire}
Cw70 split_n_10 vss {cwire}
Cw71 split_n_11 vss {cwire}
Cw72 split_n_12 vss {cwire}
Cw73 split_n_13 vss {cwire}
Cw74 split_n_14 vss {cwire}
Cw75 low_n_0 vss {cwire}
Cw76 low_n_1 vss {cwire}
Cw77 low_n_2 vss {cwire}
Cw78 low_n_3 vss {cwire}
.ends
