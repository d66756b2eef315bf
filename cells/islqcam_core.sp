* ------------------------------------------------------------------------------
* islqcam_core.sp   16 x 16 ternary CAM core, analog top level
* ------------------------------------------------------------------------------
* Written by scripts/make_core.py; regenerate with 'make core', do not edit.

.subckt islqcam_core
+ VDD VDDSA VDDCOL VDDWL VDDPC VDDG VSS KEY0 KEY1 KEY2 KEY3 KEY4 KEY5 KEY6 KEY7 KEY8 KEY9 KEY10
+ KEY11 KEY12 KEY13 KEY14 KEY15 KMASK0 KMASK1 KMASK2 KMASK3 KMASK4 KMASK5 KMASK6 KMASK7 KMASK8
+ KMASK9 KMASK10 KMASK11 KMASK12 KMASK13 KMASK14 KMASK15 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5
+ WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 WCARE0 WCARE1 WCARE2
+ WCARE3 WCARE4 WCARE5 WCARE6 WCARE7 WCARE8 WCARE9 WCARE10 WCARE11 WCARE12 WCARE13 WCARE14 WCARE15
+ WADDR0 WADDR1 WADDR2 WADDR3 PCS_S0 PCS_S1 PCS_S2 PCS_S3 PCS_S4 PCC_S0 PCC_S1 PCC_S2 PCC_S3 PCC_S4
+ FAST WR_EN WL_EN PRE_N EVAL SAE CLR SL_EN VREF MATCH0 MATCH1 MATCH2 MATCH3 MATCH4 MATCH5 MATCH6
+ MATCH7 MATCH8 MATCH9 MATCH10 MATCH11 MATCH12 MATCH13 MATCH14 MATCH15 PCS PCC PCW T1 T2 T3

* power clock and reference
Xpower PCS_S0 PCS_S1 PCS_S2 PCS_S3 PCS_S4 PCC_S0 PCC_S1 PCC_S2 PCC_S3 PCC_S4 FAST WR_EN PCS PCC PCW T1 T2 T3 VDDPC VDDG VSS pc_driver
Xreference VREF VREFI VDD VSS vref_filter

* address literals
Xaddress0 waddrb0 WADDR0 VDDWL VSS sg13g2_inv_2
Xaddress1 waddrb1 WADDR1 VDDWL VSS sg13g2_inv_2
Xaddress2 waddrb2 WADDR2 VDDWL VSS sg13g2_inv_2
Xaddress3 waddrb3 WADDR3 VDDWL VSS sg13g2_inv_2

* column periphery
Xcolumn0 KEY0 KMASK0 WDATA0 WCARE0 SL_EN WR_EN sla0 slab0 pca0 pcab0 dla0 dlab0 cla0 clab0 VDDCOL VSS col_in
Xsearch0 PCS sla0 slab0 sl0 slb0 VSS ecrl_buf
Xcompare0 PCC pca0 pcab0 pcc0 pccb0 VSS pcc_gate
Xdata0 PCW dla0 dlab0 dl0 dlb0 VSS ecrl_buf
Xcare0 PCW cla0 clab0 cl0 clb0 VSS ecrl_buf
Xwires0 sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 VSS column_wires
Xcolumn1 KEY1 KMASK1 WDATA1 WCARE1 SL_EN WR_EN sla1 slab1 pca1 pcab1 dla1 dlab1 cla1 clab1 VDDCOL VSS col_in
Xsearch1 PCS sla1 slab1 sl1 slb1 VSS ecrl_buf
Xcompare1 PCC pca1 pcab1 pcc1 pccb1 VSS pcc_gate
Xdata1 PCW dla1 dlab1 dl1 dlb1 VSS ecrl_buf
Xcare1 PCW cla1 clab1 cl1 clb1 VSS ecrl_buf
Xwires1 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 VSS column_wires
Xcolumn2 KEY2 KMASK2 WDATA2 WCARE2 SL_EN WR_EN sla2 slab2 pca2 pcab2 dla2 dlab2 cla2 clab2 VDDCOL VSS col_in
Xsearch2 PCS sla2 slab2 sl2 slb2 VSS ecrl_buf
Xcompare2 PCC pca2 pcab2 pcc2 pccb2 VSS pcc_gate
Xdata2 PCW dla2 dlab2 dl2 dlb2 VSS ecrl_buf
Xcare2 PCW cla2 clab2 cl2 clb2 VSS ecrl_buf
Xwires2 sl2 slb2 pcc2 pccb2 dl2 dlb2 cl2 clb2 VSS column_wires
Xcolumn3 KEY3 KMASK3 WDATA3 WCARE3 SL_EN WR_EN sla3 slab3 pca3 pcab3 dla3 dlab3 cla3 clab3 VDDCOL VSS col_in
Xsearch3 PCS sla3 slab3 sl3 slb3 VSS ecrl_buf
Xcompare3 PCC pca3 pcab3 pcc3 pccb3 VSS pcc_gate
Xdata3 PCW dla3 dlab3 dl3 dlb3 VSS ecrl_buf
Xcare3 PCW cla3 clab3 cl3 clb3 VSS ecrl_buf
Xwires3 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 VSS column_wires
Xcolumn4 KEY4 KMASK4 WDATA4 WCARE4 SL_EN WR_EN sla4 slab4 pca4 pcab4 dla4 dlab4 cla4 clab4 VDDCOL VSS col_in
Xsearch4 PCS sla4 slab4 sl4 slb4 VSS ecrl_buf
Xcompare4 PCC pca4 pcab4 pcc4 pccb4 VSS pcc_gate
Xdata4 PCW dla4 dlab4 dl4 dlb4 VSS ecrl_buf
Xcare4 PCW cla4 clab4 cl4 clb4 VSS ecrl_buf
Xwires4 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 VSS column_wires
Xcolumn5 KEY5 KMASK5 WDATA5 WCARE5 SL_EN WR_EN sla5 slab5 pca5 pcab5 dla5 dlab5 cla5 clab5 VDDCOL VSS col_in
Xsearch5 PCS sla5 slab5 sl5 slb5 VSS ecrl_buf
Xcompare5 PCC pca5 pcab5 pcc5 pccb5 VSS pcc_gate
Xdata5 PCW dla5 dlab5 dl5 dlb5 VSS ecrl_buf
Xcare5 PCW cla5 clab5 cl5 clb5 VSS ecrl_buf
Xwires5 sl5 slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 VSS column_wires
Xcolumn6 KEY6 KMASK6 WDATA6 WCARE6 SL_EN WR_EN sla6 slab6 pca6 pcab6 dla6 dlab6 cla6 clab6 VDDCOL VSS col_in
Xsearch6 PCS sla6 slab6 sl6 slb6 VSS ecrl_buf
Xcompare6 PCC pca6 pcab6 pcc6 pccb6 VSS pcc_gate
Xdata6 PCW dla6 dlab6 dl6 dlb6 VSS ecrl_buf
Xcare6 PCW cla6 clab6 cl6 clb6 VSS ecrl_buf
Xwires6 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 VSS column_wires
Xcolumn7 KEY7 KMASK7 WDATA7 WCARE7 SL_EN WR_EN sla7 slab7 pca7 pcab7 dla7 dlab7 cla7 clab7 VDDCOL VSS col_in
Xsearch7 PCS sla7 slab7 sl7 slb7 VSS ecrl_buf
Xcompare7 PCC pca7 pcab7 pcc7 pccb7 VSS pcc_gate
Xdata7 PCW dla7 dlab7 dl7 dlb7 VSS ecrl_buf
Xcare7 PCW cla7 clab7 cl7 clb7 VSS ecrl_buf
Xwires7 sl7 slb7 pcc7 pccb7 dl7 dlb7 cl7 clb7 VSS column_wires
Xcolumn8 KEY8 KMASK8 WDATA8 WCARE8 SL_EN WR_EN sla8 slab8 pca8 pcab8 dla8 dlab8 cla8 clab8 VDDCOL VSS col_in
Xsearch8 PCS sla8 slab8 sl8 slb8 VSS ecrl_buf
Xcompare8 PCC pca8 pcab8 pcc8 pccb8 VSS pcc_gate
Xdata8 PCW dla8 dlab8 dl8 dlb8 VSS ecrl_buf
Xcare8 PCW cla8 clab8 cl8 clb8 VSS ecrl_buf
Xwires8 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 VSS column_wires
Xcolumn9 KEY9 KMASK9 WDATA9 WCARE9 SL_EN WR_EN sla9 slab9 pca9 pcab9 dla9 dlab9 cla9 clab9 VDDCOL VSS col_in
Xsearch9 PCS sla9 slab9 sl9 slb9 VSS ecrl_buf
Xcompare9 PCC pca9 pcab9 pcc9 pccb9 VSS pcc_gate
Xdata9 PCW dla9 dlab9 dl9 dlb9 VSS ecrl_buf
Xcare9 PCW cla9 clab9 cl9 clb9 VSS ecrl_buf
Xwires9 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 VSS column_wires
Xcolumn10 KEY10 KMASK10 WDATA10 WCARE10 SL_EN WR_EN sla10 slab10 pca10 pcab10 dla10 dlab10 cla10 clab10 VDDCOL VSS col_in
Xsearch10 PCS sla10 slab10 sl10 slb10 VSS ecrl_buf
Xcompare10 PCC pca10 pcab10 pcc10 pccb10 VSS pcc_gate
Xdata10 PCW dla10 dlab10 dl10 dlb10 VSS ecrl_buf
Xcare10 PCW cla10 clab10 cl10 clb10 VSS ecrl_buf
Xwires10 sl10 slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 VSS column_wires
Xcolumn11 KEY11 KMASK11 WDATA11 WCARE11 SL_EN WR_EN sla11 slab11 pca11 pcab11 dla11 dlab11 cla11 clab11 VDDCOL VSS col_in
Xsearch11 PCS sla11 slab11 sl11 slb11 VSS ecrl_buf
Xcompare11 PCC pca11 pcab11 pcc11 pccb11 VSS pcc_gate
Xdata11 PCW dla11 dlab11 dl11 dlb11 VSS ecrl_buf
Xcare11 PCW cla11 clab11 cl11 clb11 VSS ecrl_buf
Xwires11 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 VSS column_wires
Xcolumn12 KEY12 KMASK12 WDATA12 WCARE12 SL_EN WR_EN sla12 slab12 pca12 pcab12 dla12 dlab12 cla12 clab12 VDDCOL VSS col_in
Xsearch12 PCS sla12 slab12 sl12 slb12 VSS ecrl_buf
Xcompare12 PCC pca12 pcab12 pcc12 pccb12 VSS pcc_gate
Xdata12 PCW dla12 dlab12 dl12 dlb12 VSS ecrl_buf
Xcare12 PCW cla12 clab12 cl12 clb12 VSS ecrl_buf
Xwires12 sl12 slb12 pcc12 pccb12 dl12 dlb12 cl12 clb12 VSS column_wires
Xcolumn13 KEY13 KMASK13 WDATA13 WCARE13 SL_EN WR_EN sla13 slab13 pca13 pcab13 dla13 dlab13 cla13 clab13 VDDCOL VSS col_in
Xsearch13 PCS sla13 slab13 sl13 slb13 VSS ecrl_buf
Xcompare13 PCC pca13 pcab13 pcc13 pccb13 VSS pcc_gate
Xdata13 PCW dla13 dlab13 dl13 dlb13 VSS ecrl_buf
Xcare13 PCW cla13 clab13 cl13 clb13 VSS ecrl_buf
Xwires13 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 VSS column_wires
Xcolumn14 KEY14 KMASK14 WDATA14 WCARE14 SL_EN WR_EN sla14 slab14 pca14 pcab14 dla14 dlab14 cla14 clab14 VDDCOL VSS col_in
Xsearch14 PCS sla14 slab14 sl14 slb14 VSS ecrl_buf
Xcompare14 PCC pca14 pcab14 pcc14 pccb14 VSS pcc_gate
Xdata14 PCW dla14 dlab14 dl14 dlb14 VSS ecrl_buf
Xcare14 PCW cla14 clab14 cl14 clb14 VSS ecrl_buf
Xwires14 sl14 slb14 pcc14 pccb14 dl14 dlb14 cl14 clb14 VSS column_wires
Xcolumn15 KEY15 KMASK15 WDATA15 WCARE15 SL_EN WR_EN sla15 slab15 pca15 pcab15 dla15 dlab15 cla15 clab15 VDDCOL VSS col_in
Xsearch15 PCS sla15 slab15 sl15 slb15 VSS ecrl_buf
Xcompare15 PCC pca15 pcab15 pcc15 pccb15 VSS pcc_gate
Xdata15 PCW dla15 dlab15 dl15 dlb15 VSS ecrl_buf
Xcare15 PCW cla15 clab15 cl15 clb15 VSS ecrl_buf
Xwires15 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 VSS column_wires

* words
Xwordline0 waddrb0 waddrb1 waddrb2 waddrb3 WL_EN wl0 VDDWL VSS wl_driver
Xrow0 wl0 PRE_N EVAL SAE CLR VREFI MATCH0 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline1 WADDR0 waddrb1 waddrb2 waddrb3 WL_EN wl1 VDDWL VSS wl_driver
Xrow1 wl1 PRE_N EVAL SAE CLR VREFI MATCH1 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline2 waddrb0 WADDR1 waddrb2 waddrb3 WL_EN wl2 VDDWL VSS wl_driver
Xrow2 wl2 PRE_N EVAL SAE CLR VREFI MATCH2 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline3 WADDR0 WADDR1 waddrb2 waddrb3 WL_EN wl3 VDDWL VSS wl_driver
Xrow3 wl3 PRE_N EVAL SAE CLR VREFI MATCH3 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline4 waddrb0 waddrb1 WADDR2 waddrb3 WL_EN wl4 VDDWL VSS wl_driver
Xrow4 wl4 PRE_N EVAL SAE CLR VREFI MATCH4 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline5 WADDR0 waddrb1 WADDR2 waddrb3 WL_EN wl5 VDDWL VSS wl_driver
Xrow5 wl5 PRE_N EVAL SAE CLR VREFI MATCH5 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline6 waddrb0 WADDR1 WADDR2 waddrb3 WL_EN wl6 VDDWL VSS wl_driver
Xrow6 wl6 PRE_N EVAL SAE CLR VREFI MATCH6 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline7 WADDR0 WADDR1 WADDR2 waddrb3 WL_EN wl7 VDDWL VSS wl_driver
Xrow7 wl7 PRE_N EVAL SAE CLR VREFI MATCH7 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline8 waddrb0 waddrb1 waddrb2 WADDR3 WL_EN wl8 VDDWL VSS wl_driver
Xrow8 wl8 PRE_N EVAL SAE CLR VREFI MATCH8 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline9 WADDR0 waddrb1 waddrb2 WADDR3 WL_EN wl9 VDDWL VSS wl_driver
Xrow9 wl9 PRE_N EVAL SAE CLR VREFI MATCH9 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline10 waddrb0 WADDR1 waddrb2 WADDR3 WL_EN wl10 VDDWL VSS wl_driver
Xrow10 wl10 PRE_N EVAL SAE CLR VREFI MATCH10 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline11 WADDR0 WADDR1 waddrb2 WADDR3 WL_EN wl11 VDDWL VSS wl_driver
Xrow11 wl11 PRE_N EVAL SAE CLR VREFI MATCH11 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline12 waddrb0 waddrb1 WADDR2 WADDR3 WL_EN wl12 VDDWL VSS wl_driver
Xrow12 wl12 PRE_N EVAL SAE CLR VREFI MATCH12 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline13 WADDR0 waddrb1 WADDR2 WADDR3 WL_EN wl13 VDDWL VSS wl_driver
Xrow13 wl13 PRE_N EVAL SAE CLR VREFI MATCH13 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline14 waddrb0 WADDR1 WADDR2 WADDR3 WL_EN wl14 VDDWL VSS wl_driver
Xrow14 wl14 PRE_N EVAL SAE CLR VREFI MATCH14 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row
Xwordline15 WADDR0 WADDR1 WADDR2 WADDR3 WL_EN wl15 VDDWL VSS wl_driver
Xrow15 wl15 PRE_N EVAL SAE CLR VREFI MATCH15 VDD VDDSA VSS
+ sl0 slb0 pcc0 pccb0 dl0 dlb0 cl0 clb0 sl1 slb1 pcc1 pccb1 dl1 dlb1 cl1 clb1 sl2 slb2 pcc2 pccb2
+ dl2 dlb2 cl2 clb2 sl3 slb3 pcc3 pccb3 dl3 dlb3 cl3 clb3 sl4 slb4 pcc4 pccb4 dl4 dlb4 cl4 clb4 sl5
+ slb5 pcc5 pccb5 dl5 dlb5 cl5 clb5 sl6 slb6 pcc6 pccb6 dl6 dlb6 cl6 clb6 sl7 slb7 pcc7 pccb7 dl7
+ dlb7 cl7 clb7 sl8 slb8 pcc8 pccb8 dl8 dlb8 cl8 clb8 sl9 slb9 pcc9 pccb9 dl9 dlb9 cl9 clb9 sl10
+ slb10 pcc10 pccb10 dl10 dlb10 cl10 clb10 sl11 slb11 pcc11 pccb11 dl11 dlb11 cl11 clb11 sl12 slb12
+ pcc12 pccb12 dl12 dlb12 cl12 clb12 sl13 slb13 pcc13 pccb13 dl13 dlb13 cl13 clb13 sl14 slb14 pcc14
+ pccb14 dl14 dlb14 cl14 clb14 sl15 slb15 pcc15 pccb15 dl15 dlb15 cl15 clb15 qat_row

.ends islqcam_core
