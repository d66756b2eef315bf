* ------------------------------------------------------------------------------
* vref_filter.sp   sense reference filter against kickback
* ------------------------------------------------------------------------------

.subckt vref_filter VREF VREFI VDD VSS
XRSER VREF  VREFI VSS rppd w=1u l=4u           $ four squares, with the capacitor a few ns
XCDEC VREFI VSS   cap_cmim w=20u l=20u         $ 0.6 pF holds 16 kickbacks to a few mV
.ends vref_filter
