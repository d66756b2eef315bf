#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_core.py   writes cells/islqcam_core.sp, the analog top level
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from islqcam.ports import BITS, COLUMN_NETS, WORDS, bus, core_ports, wrap  # noqa: E402

PC_DRIVER = " ".join(bus("PCS_S", 5) + bus("PCC_S", 5)) + " FAST WR_EN PCS PCC PCW T1 T2 T3 VDDPC VDDG VSS"


def core(words):
    lines = [
        "* ------------------------------------------------------------------------------",
        "* islqcam_core.sp   16 x 16 ternary CAM core, analog top level",
        "* ------------------------------------------------------------------------------",
        "* Written by scripts/make_core.py; regenerate with 'make core', do not edit.",
        "",
        ".subckt islqcam_core",
        *wrap(core_ports(words), first="+ "),
        "",
        "* power clock and reference",
        f"Xpower {PC_DRIVER} pc_driver",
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
    columns = [f"{net}{c}" for c in range(BITS) for net in COLUMN_NETS]
    for word in range(words):
        literals = [f"WADDR{i}" if (word >> i) & 1 else f"waddrb{i}" for i in range(4)]
        lines.append(f"Xwordline{word} {' '.join(literals)} WL_EN wl{word} VDDWL VSS wl_driver")
        lines.append(f"Xrow{word} wl{word} PRE_N EVAL SAE CLR VREFI MATCH{word} VDD VDDSA VSS")
        lines += wrap(columns + ["qat_row"], first="+ ")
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
