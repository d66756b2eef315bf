# ------------------------------------------------------------------------------
# ports.py   port order of the core, the row and the sequencer
# ------------------------------------------------------------------------------

WORDS = 16
BITS = 16

COLUMN_NETS = ("sl", "slb", "pcc", "pccb", "dl", "dlb", "cl", "clb")


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


# Register outputs of rtl/seq.sv in the order of its d_cosim output vector,
# of seq_io and of the core's control ports
SEQUENCER_OUTPUTS = (bus("pcs_s", 5) + bus("pcc_s", 5)
                     + ["fast", "wr_en", "wl_en", "pre_n", "eval", "sae", "clr", "sl_en", "valid"])
SEQUENCER_INPUTS = ["clk", "rstn", "mode", "srch", "we"]

# Supplies lead every long instance line, because ngspice replaces a node name
# that equals a .param (vdd, vddpc) when it stands beyond the 100th node.
# VDDSA, VDDCOL and VDDWL are VDD, and VDDG is VDDPC, at the macro pins. They
# are separate ports so that a bench can measure the amplifiers, the column
# and word-line drivers and the power clock's gate drive apart.
CORE_SUPPLIES = ["VDD", "VDDSA", "VDDCOL", "VDDWL", "VDDPC", "VDDG", "VSS"]
CORE_CONTROLS = [name.upper() for name in SEQUENCER_OUTPUTS if name != "valid"]


def core_ports(words=WORDS):
    return (CORE_SUPPLIES + bus("KEY", BITS) + bus("KMASK", BITS) + bus("WDATA", BITS)
            + bus("WCARE", BITS) + bus("WADDR", 4) + CORE_CONTROLS + ["VREF"]
            + bus("MATCH", words) + ["PCS", "PCC", "PCW", "T1", "T2", "T3"])


ROW_CONTROLS = ["WL", "PRE_N", "EVAL", "SAE", "CLR", "VREFI", "MATCH", "VDD", "VDDSA", "VSS"]


def row_columns(column_names=None):
    """The 128 column nets of a row, eight a column."""
    return [f"{net}{column}" for column in range(BITS) for net in COLUMN_NETS]


def wrap(words, width=100, first="", indent="+ "):
    """Words of a SPICE line folded into continuation lines."""
    lines, line = [], first
    for word in words:
        if line.strip() and len(line) + len(word) > width:
            lines.append(line.rstrip())
            line = indent
        line += word + " "
    lines.append(line.rstrip())
    return lines
