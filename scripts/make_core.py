#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_core.py   writes cells/islqcam_core.sp, the analog top level
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

WORDS = 16
BITS = 16


def bus(name, width):
    return [f"{name}{index}" for index in range(width)]


# Supplies lead every long instance line, because ngspice replaces a node name
# that equals a .param (vdd, vddpc) when it stands beyond the 100th node.
# VDDCOL and VDDWL are VDD, and VDDG is VDDPC, at the macro pins. They are
# separate ports so that a bench can measure the column and word-line drivers
# and the power clock's gate drive apart from the array and the ladder.
def ports(words):
    return (["VDD", "VDDCOL", "VDDWL", "VDDPC", "VDDG", "VSS"] + bus("KEY", BITS) + bus("KMASK", BITS) + bus("WDATA", BITS) + bus("WCARE", BITS)
            + bus("WADDR", 4) + bus("PCS_S", 5) + bus("PCC_S", 5)
            + ["FAST", "WR_EN", "WL_EN", "PRE_N", "EVAL", "SAE", "SL_EN", "VREF"]
            + bus("MATCH", words) + ["PCS", "PCC", "PCW", "T1", "T2", "T3"])


def wrap(words, indent="+ "):
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line.rstrip())
            line = ""
        line += word + " "
    lines.append(line.rstrip())
    return [indent + text for text in lines]


def core(words):
    lines = [
        "* ------------------------------------------------------------------------------",
        "* islqcam_core.sp   16 x 16 ternary CAM core, analog top level",
        "* ------------------------------------------------------------------------------",
        "* Written by scripts/make_core.py; regenerate with 'make core', do not edit.",
        "",
        ".subckt islqcam_core",
        *wrap(ports(words)),
        "",
        "* power clock and reference",
        "Xpower " + " ".join(bus("PCS_S", 5) + bus("PCC_S", 5))
        + " FAST WR_EN PCS PCC PCW T1 T2 T3 VDDPC VDDG VSS pc_driver",
        "Xreference VREF VREFI VDD VSS vref_filter",
        "",
        "* address literals",
    ]
    for index in range(4):
        lines.append(f"Xaddress{index} waddrb{index} WADDR{index} VDDWL VSS sg13g2_inv_2")
    lines += ["", "* column periphery"]
    for column in range(BITS):
        c = column
        lines += [
            f"Xcolumn{c} KEY{c} KMASK{c} WDATA{c} WCARE{c} SL_EN WR_EN sla{c} slab{c} pca{c} pcab{c}"
            f" dla{c} dlab{c} cla{c} clab{c} VDDCOL VSS col_in",
            f"Xsearch{c} PCS sla{c} slab{c} sl{c} slb{c} VSS ecrl_buf",
            f"Xcompare{c} PCC pca{c} pcab{c} pcc{c} pccb{c} VSS pcc_gate",
            f"Xdata{c} PCW dla{c} dlab{c} dl{c} dlb{c} VSS ecrl_buf",
            f"Xcare{c} PCW cla{c} clab{c} cl{c} clb{c} VSS ecrl_buf",
            f"Xwires{c} sl{c} slb{c} pcc{c} pccb{c} dl{c} dlb{c} cl{c} clb{c} VSS column_wires",
        ]
    lines += ["", "* words"]
    columns = []
    for c in range(BITS):
        columns += [f"sl{c}", f"slb{c}", f"pcc{c}", f"pccb{c}", f"dl{c}", f"dlb{c}", f"cl{c}", f"clb{c}"]
    for word in range(words):
        literals = [f"WADDR{i}" if (word >> i) & 1 else f"waddrb{i}" for i in range(4)]
        lines.append(f"Xwordline{word} {' '.join(literals)} WL_EN wl{word} VDDWL VSS wl_driver")
        lines.append(f"Xrow{word} wl{word} PRE_N EVAL SAE VREFI MATCH{word} VDD VSS")
        lines += wrap(columns + ["qat_row"])
    lines += ["", ".ends islqcam_core"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="write the islqcam core netlist")
    parser.add_argument("target", nargs="?", default="cells/islqcam_core.sp")
    parser.add_argument("--words", type=int, default=WORDS,
                        help="fewer words for debugging a bench")
    args = parser.parse_args()
    if not 1 <= args.words <= WORDS:
        parser.error(f"--words must lie in 1..{WORDS}")
    Path(args.target).write_text("\n".join(core(args.words)) + "\n")


if __name__ == "__main__":
    main()
