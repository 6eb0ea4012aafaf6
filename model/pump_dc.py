"""Charge pump output currents over vctrl from DC runs of the cp cell with its bias cell."""
import pathlib
import re

import numpy as np

import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
MARK = "PUMP_POINT"


class PumpError(RuntimeError):
    pass


def driver_lines(up="{up_on*vdd}", dn="{dn_on*vdd}"):
    """UP, UPB, DN and DNB through inverters sized like the PFD's output stage, from sources
    whose values (numbers or expressions) hold UP and DN high when they reach vdd."""
    return [
        "* switch drives through inverters sized like the PFD's output stage",
        ".subckt pump_driver in out vdd",
        "Np out in vdd vdd pmos_lvt l=20n nfin=5 nf=1",
        "Nn out in 0 0 nmos_lvt l=20n nfin=5 nf=1",
        ".ends",
        f"vup_n up_n 0 {{vdd-({up.strip('{}')})}}",
        f"vup_p up_p 0 {{{up.strip('{}')}}}",
        f"vdn_n dn_n 0 {{vdd-({dn.strip('{}')})}}",
        f"vdn_p dn_p 0 {{{dn.strip('{}')}}}",
        "xdup up_n up vdd pump_driver",
        "xdupb up_p upb vdd pump_driver",
        "xddn dn_n dn vdd pump_driver",
        "xddnb dn_p dnb vdd pump_driver",
    ]


def cell_lines(xbias, xcp, gear="0", up="{up_on*vdd}", dn="{dn_on*vdd}"):
    """The bias cell, the switch drivers and the cp cell, enabled with the offset off."""
    return [
        "* bias cell, enabled, preset off",
        xbias,
        "cbn_ring vbn_ring 0 2f",
        "cbp_ring vbp_ring 0 2f",
        "",
        *driver_lines(up, dn),
        "",
        "* control bits: enabled, offset off",
        "* Both offset code bits are held high. A released code section floats,",
        "* which leaves the operating point singular at ff.",
        "ven en 0 {vdd}",
        f"vgear gear 0 {gear}",
        "vofs ofs 0 0",
        "vos0 os0 0 {vdd}",
        "vos1 os1 0 {vdd}",
        xcp,
        "",
        "* The operating point in gear was lost at ff with the long pump sources",
        "* until every node got a shunt. 1 Tohm draws under 1 pA against 40 uA.",
        ".options rshunt=1e12",
    ]


def deck_text(header, netlists, vctrls, gear):
    """One deck that holds UP on, then DN on, and solves the operating point at each vctrl."""
    lines = ["* pump DC currents", f".include {header}"]
    lines += [f".include {netlist}" for netlist in netlists]
    lines += [
        ".param up_on=1 dn_on=0",
        "vsup vdd 0 {vdd}",
        "vctl vctrl 0 0.35",
        "",
    ]
    lines += cell_lines("xbias vdd 0 vdd 0 0 0 vbn_cp vbp_cp vbn_ring vbp_ring vmid bias",
                        "xcp vdd 0 up upb dn dnb en gear ofs os0 os1 vbn_cp vbp_cp vctrl cp",
                        "{vdd}" if gear else "0")
    lines += [
        ".control",
    ]
    for state, (up, dn) in (("up", (1, 0)), ("dn", (0, 1))):
        lines += [f"alterparam up_on={up}", f"alterparam dn_on={dn}", "reset"]
        for index, vctrl in enumerate(vctrls):
            lines += [
                f"alter vctl dc = {vctrl:.6g}",
                "op",
                "let pump_current = vctl#branch",
                f"echo {MARK} {state} {index} $&pump_current",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_log(text, count):
    """UP and DN currents (A, current into the vctrl source) for count points, from the log."""
    found = {}
    for state, index, value in re.findall(rf"^{MARK} (up|dn) (\d+) (\S+)\s*$", text, re.M):
        try:
            found[(state, int(index))] = float(value)
        except ValueError as error:
            raise PumpError(f"garbled pump current {value!r}") from error
    missing = [(state, index) for state in ("up", "dn") for index in range(count) if (state, index) not in found]
    if missing:
        raise PumpError(f"no operating point for {missing[0][0]} at point {missing[0][1]}")
    up = np.array([found[("up", index)] for index in range(count)])
    dn = np.array([found[("dn", index)] for index in range(count)])
    return up, dn


def currents_from_branch(up_branch, dn_branch):
    """Magnitudes of the sourced UP and sunk DN currents.

    ngspice gives the branch current of vctl as flowing into its positive
    node from the circuit, so the pump sourcing charge reads positive. A
    current of the wrong sign means the switches or the readout are swapped.
    """
    up_branch = np.asarray(up_branch, dtype=float)
    dn_branch = np.asarray(dn_branch, dtype=float)
    if not (np.all(np.isfinite(up_branch)) and np.all(np.isfinite(dn_branch))):
        raise PumpError("operating point failed (non-finite current)")
    if np.any(up_branch <= 0):
        raise PumpError("UP held on does not source current into vctrl")
    if np.any(dn_branch >= 0):
        raise PumpError("DN held on does not sink current from vctrl")
    return up_branch, -dn_branch


def pump_currents(header, netlists, workdir, vctrls, gear=False):
    """UP and DN output currents in amperes at each vctrl, both positive.

    header is a corner header, netlists the files that define the cp and bias
    cells. The pump is enabled with its offset off, UP is held on for one
    set of operating points and DN for another. Raises PumpError when a run
    fails or a point is missing.
    """
    vctrls = [float(v) for v in vctrls]
    if not vctrls:
        raise PumpError("no vctrl points")
    workdir = pathlib.Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    text = deck_text(pathlib.Path(header).resolve(), [pathlib.Path(n).resolve() for n in netlists],
                     vctrls, gear)
    text = spice.run(workdir, "pump_dc", text, error=PumpError)
    return currents_from_branch(*parse_log(text, len(vctrls)))
