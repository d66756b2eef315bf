* ------------------------------------------------------------------------------
* qat_row_wires.sp   estimated wire loads of one word
* ------------------------------------------------------------------------------

* A word is 16 cells of about 6 um pitch, so about 100 um of Metal2 at
* 0.2 fF/um for the row lines. The column lines are 16 rows of about 4 um,
* and their wire share is in the column periphery. A drawn row drops this
* subcircuit and carries its extracted wires instead.
.subckt qat_row_wires WL ML VGW PRE_N EVAL SAE VSS
CWL    WL    VSS 20f
CML    ML    VSS 20f
CVGW   VGW   VSS 20f
CPRE   PRE_N VSS 5f   $ row share of the 1.2 mm PRE_N trunk
CEVAL  EVAL  VSS 5f
CSAE   SAE   VSS 5f
.ends qat_row_wires
