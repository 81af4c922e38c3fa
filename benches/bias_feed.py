OUTPUTS = ("cp", "ota", "ramp", "vco")


def bias_with_loads(tag, en="vdd", used=()):
    """The real bias; outputs not in used go into receiving diodes through 0 V ammeters (Vm<out>_<tag>)."""
    unknown = set(used) - set(OUTPUTS)
    if unknown:
        raise ValueError(f"the bias has no output {', '.join(sorted(unknown))}")
    lines = [f"xbias_{tag} {en} ib_cp_{tag} ib_ota_{tag} ib_ramp_{tag} ib_vco_{tag} vdd 0 bias"]
    for out in OUTPUTS:
        if out in used:
            continue
        lines += [f"Vm{out}_{tag} ib_{out}_{tag} d{out}_{tag} 0",
                  f"XL{out}_{tag} d{out}_{tag} d{out}_{tag} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
                  "ad=0.58 as=0.58 pd=4.58 ps=4.58"]
    return "\n".join(lines)
