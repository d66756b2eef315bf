* ------------------------------------------------------------------------------
* ecrl_buf.sp   dual-rail ECRL buffer on a power clock
* ------------------------------------------------------------------------------

* An input pair of (1, 1) shorts PC to VSS through both sides, so it is
* allowed only while PC sits at VSS.
.subckt ecrl_buf PC A AB OUT OUTB VSS
XMP1 OUT  OUTB PC  PC  sg13_lv_pmos w=2u   l=0.13u  $ tracks a 1.25 ns step into a 52 fF line
XMP2 OUTB OUT  PC  PC  sg13_lv_pmos w=2u   l=0.13u
XMN1 OUTB A    VSS VSS sg13_lv_nmos w=0.6u l=0.13u  $ holds the low rail against the cross-coupled pull-up
XMN2 OUT  AB   VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends ecrl_buf
