"""Device lists of the unit leaves; writes xschem/weight_dac.sch and xschem/accumulator.sch."""
from draw_leaf import mos, cap, draw

UNIT_PLATE = 2.95


def weight_dac():
    d = []
    d += [
        mos("MN1", "nmos", "sign_n", "sign", "vss", "vss", 0.3, "sign inverter"),
        mos("MP1", "pmos", "sign_n", "sign", "vdd", "vdd", 0.45, "sign inverter"),
        mos("MN2", "nmos", "xsign_n", "xsign", "vss", "vss", 0.3, "activation sign inverter"),
        mos("MP2", "pmos", "xsign_n", "xsign", "vdd", "vdd", 0.45, "activation sign inverter"),
        mos("MN3", "nmos", "product", "xsign_n", "sign", "vss", 0.3, "product sign, pass xor"),
        mos("MP3", "pmos", "product", "xsign", "sign", "vdd", 0.45, "product sign, pass xor"),
        mos("MN4", "nmos", "product", "xsign", "sign_n", "vss", 0.3, "product sign, pass xor"),
        mos("MP4", "pmos", "product", "xsign_n", "sign_n", "vdd", 0.45, "product sign, pass xor"),
        mos("MP5", "pmos", "vsel", "product", "vrefp", "vdd", 5.0, "vsel to vrefp, settles 58 fF at ss_cold"),
        mos("MN5", "nmos", "vsel", "product", "vrefn", "vss", 2.5, "vsel to vrefn, settles 58 fF at ss_cold"),
        cap("XW0", "cpara", "vsel", "vss", "vsel wire", c="1f"),
    ]
    for bit, scale in ((1, 1), (2, 2)):
        b = f"bit{bit - 1}"
        en, en_n, late, node = f"en{bit}", f"en{bit}_n", f"en{bit}_late", f"dac{bit}"
        d += [
            mos(f"MN{bit}0a", "nmos", en_n, "charge", f"x{bit}a", "vss", 0.9 * scale, "enable nand of charge, xbit, bit"),
            mos(f"MN{bit}0b", "nmos", f"x{bit}a", "xbit", f"x{bit}b", "vss", 0.9 * scale, "enable nand stack"),
            mos(f"MN{bit}0c", "nmos", f"x{bit}b", b, "vss", "vss", 0.9 * scale, "enable nand stack"),
            mos(f"MP{bit}0a", "pmos", en_n, "charge", "vdd", "vdd", 0.6 * scale, "enable nand"),
            mos(f"MP{bit}0b", "pmos", en_n, "xbit", "vdd", "vdd", 0.6 * scale, "enable nand"),
            mos(f"MP{bit}0c", "pmos", en_n, b, "vdd", "vdd", 0.6 * scale, "enable nand"),
            mos(f"MN{bit}1", "nmos", en, en_n, "vss", "vss", 0.4 * scale, "enable inverter"),
            mos(f"MP{bit}1", "pmos", en, en_n, "vdd", "vdd", 0.6 * scale, "enable inverter"),
            mos(f"MN{bit}2", "nmos", late, en, "vss", "vss", 0.3, "late copy for the n dummy"),
            mos(f"MP{bit}2", "pmos", late, en, "vdd", "vdd", 0.45, "late copy for the n dummy"),
            mos(f"MN{bit}6", "nmos", node, en, "vsel", "vss", 0.5 * scale, "enable to vrefn, settles in 3 ns at ss_cold"),
            mos(f"MP{bit}6", "pmos", node, en_n, "vsel", "vdd", 1.0 * scale, "enable to vrefp"),
            mos(f"MN{bit}7", "nmos", node, late, node, "vss", 0.25 * scale, "half-width dummy"),
            mos(f"MP{bit}7", "pmos", node, en, node, "vdd", 0.5 * scale, "half-width dummy"),
            mos(f"MN{bit}8", "nmos", node, "hold_b", "vcm", "vss", 0.8 * scale,
                "hold to vcm, n alone: its source is vcm or lower, so vgs is 0.8 V or more"),
            mos(f"MN{bit}9", "nmos", node, "hold_bn", node, "vss", 0.4 * scale,
                "half-width dummy on the antiphase boosted line"),
        ]
        for k in range(scale):
            d.append(cap(f"XC{bit}{'ab'[k]}", "cmim", node, "vss", "one cw unit", w=UNIT_PLATE))
        d.append(cap(f"XW{bit}", "cpara", node, "vss", f"{node} wire", c=f"{scale}f"))
    ports = ["bit0", "bit1", "sign", "xbit", "xsign", "charge", "hold_b", "hold_bn",
             "vrefp", "vrefn", "vcm", "dac1", "dac2", "vdd", "vss"]
    inputs = ports[:8]
    return draw(ports, inputs, d, references=("vrefp", "vrefn", "vcm"))


TRIM_PLATE = 2.50


def accumulator():
    d = [
        mos("MN1", "nmos", "acc", "share_b", "dac1", "vss", 0.6, "share from c1, boosted gate, no dummy"),
        mos("MP1", "pmos", "dac1", "share_n", "acc", "vdd", 0.6, "share from c1, p half"),
        mos("MN3", "nmos", "acc", "share_b", "dac2", "vss", 1.2, "share from c2, twice c1"),
        mos("MP3", "pmos", "dac2", "share_n", "acc", "vdd", 1.2, "share from c2, p half"),
        mos("MN5", "nmos", "acc", "reset_b", "vcm", "vss", 0.6, "reset, n alone as for the hold; its charge shrinks 8x over three shares"),
        mos("MN6", "nmos", "cl", "column_b", "acc", "vss", 1.5, "column, boosted gate, follows each search step"),
        mos("MP6", "pmos", "acc", "column_n", "cl", "vdd", 1.5, "column, p half"),
        mos("MN7", "nmos", "cl", "column_bn", "cl", "vss", 1.5, "equal-area dummy on cl, antiphase boosted line"),
        mos("MP7", "pmos", "cl", "column", "cl", "vdd", 1.5, "equal-area dummy on cl"),
        cap("XC1", "cmim", "acc", "vss", "cacc, three cw units", w=UNIT_PLATE),
        cap("XC2", "cmim", "acc", "vss", "cacc", w=UNIT_PLATE),
        cap("XC3", "cmim", "acc", "vss", "cacc", w=UNIT_PLATE),
        cap("XC4", "cmim", "acc", "vss", "trim for the dac nodes' switch load", w=TRIM_PLATE),
        cap("XW1", "cpara", "acc", "vss", "acc wire", c="1.5f"),
    ]
    ports = ["share_n", "share_b", "reset_b", "column", "column_n", "column_b", "column_bn",
             "dac1", "dac2", "vcm", "cl", "vdd", "vss"]
    return draw(ports, ports[:7], d, references=("vcm",))


if __name__ == "__main__":
    open("xschem/weight_dac.sch", "w").write(weight_dac())
    open("xschem/accumulator.sch", "w").write(accumulator())
