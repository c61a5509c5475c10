"""ngspice decks around the whole channel (cw_channel) for the command benches, and
the runner that simulates them at signoff's corner.

The decks include $SIGNOFF_HEADER (models, corner, temperature, vdd, seed) and
$SIGNOFF_NETLIST (the listed cells). Every bench source enters through a real
source impedance with a real edge. The logic (rtl/cw_ctrl.sv) runs in d_cosim.
"""
import os
import re
import subprocess

from cwmeas import MeasureError, read_figures

VCM = 0.325          # termination return and clear reference, V
CCLK_NS = 4.0        # 250 MHz count clock
VVP = os.path.join("build", "rtl", "cw_ctrl_cosim.vvp")

REVERSAL_MAX_S = 0.1e-9
_REVERSAL = re.compile(r"Error: time reversal \(([-0-9.eE+]+)->([-0-9.eE+]+)\) in Icarus Shim VPI!")

SPICEINIT = """set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""


def env_paths():
    """The corner's header and netlist, and the run folder, from signoff."""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = os.environ["SIGNOFF_DIR"]
    except KeyError as exc:
        raise MeasureError(f"not run by signoff: {exc.args[0]} is unset")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise MeasureError(f"missing {p}")
    return header, netlist, workdir


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD unset or garbled")


def check_log(name, text_out, log):
    """Fail on any ngspice error in a run's output, but for short logic time reversals.
    d_cosim's Icarus shim reports "time reversal" when ngspice rejects a step after the
    logic was advanced; a reversal shorter than REVERSAL_MAX_S holds no clock edge (2 ns
    apart) and is logged. Any other error, or a longer reversal, fails the run."""
    for m in _REVERSAL.finditer(text_out):
        back = float(m.group(1)) - float(m.group(2))
        if not 0 <= back < REVERSAL_MAX_S:
            raise MeasureError(f"{name}: the logic was stepped back {back:.3g} s")
        log.write(f"{name}: logic time reversal of {back:.3g} s (shorter than a clock half-period)\n")
    rest = _REVERSAL.sub("", text_out)
    for bad in ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN"):
        if bad in rest:
            raise MeasureError(f"ngspice reported '{bad}' on {name}")


def run_deck(name, text, names, workdir, log):
    """Simulate one deck in workdir; return its figures named in names."""
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    out = os.path.join(workdir, name + ".out")
    with open(out, "w") as f:
        proc = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=f,
                              stderr=subprocess.STDOUT)
    text_out = open(out).read()
    log.write(f"--- {name}: ngspice exit {proc.returncode}\n")
    if proc.returncode != 0:
        raise MeasureError(f"ngspice failed on {name} (exit {proc.returncode}); see {out}")
    check_log(name, text_out, log)
    return read_figures(text_out, names)


def bus(prefix, n=16):
    return " ".join(f"{prefix}{k}" for k in range(n))


CHANNEL = os.path.join("cells", "cw_channel.spice")


def head(title, header, netlist):
    # the listed blocks come from signoff's netlist; cw_channel, the level above them,
    # from its own file
    return f"""* {title}
.include {header}
.include {netlist}
.include {os.path.abspath(CHANNEL)}
Vdd vdd 0 {{vdd}}
* board references: VCM (the termination's return, decoupled on the board: 0.5 ohm) and
* VCLR (10 ohm)
Vcm vcm0 0 {VCM}
Rcm vcm0 vcm 0.5
Vclr vclr0 0 {VCM}
Rclr vclr0 vclr 10
"""


def ramp_deck(title, header, netlist, code, mode8, t_rel_ns, counts):
    """The ramp alone: bias, ramp and buffer, loaded by the array's 18 comparator
    inputs (their holds parked above the span, so none fires) and the ramp line.
    Prints ramp_start_v (one count after release) and ramp_end_v (last count)."""
    bits = _levels("t", "trim", code, 6)
    t_end = t_rel_ns + counts * CCLK_NS
    return head(title, header, netlist) + f"""{bits}
Vm8 m8s 0 {{{'vdd' if mode8 else '0'}}}
Rm8 m8s mode8 1k
* ramp reset released at t_rel with a 100 ps edge, from the logic's 1 kohm output
Vrr rrs 0 pwl(0 {{vdd}} {t_rel_ns}n {{vdd}} {t_rel_ns + 0.1}n 0)
Rrr rrs ramp_rst 1k
XB vbp vbn vbpc vdd 0 cw_bias
XR vbp vbpc vclr ramp_rst mode8 trim0 trim1 trim2 trim3 trim4 trim5 rampc vdd 0 cw_ramp
XF rampc ramp vbp vdd 0 cw_rampbuf
Rw_ramp ramp ramp_a 20
Cw_ramp ramp_a 0 60f
Vpark park0 0 0.6
Rpark park0 park 1k
""" + "\n".join(f"XL{k} park ramp_a vbp lc{k} vdd 0 cw_comp" for k in range(18)) + f"""
.control
set num_threads=1
save ramp_a
tran 1n {t_end + 20}n
meas tran ramp_start_v find v(ramp_a) at={t_rel_ns + CCLK_NS}n
meas tran ramp_end_v find v(ramp_a) at={t_end}n
.endc
.end
"""


def _clock_pwl(tper_ns, thigh_ns, t_until_ns, edge_ns=0.1):
    """PWL points of a clock from 2 ns, whole periods until t_until, 0/{vdd}."""
    pts = ["0 0"]
    t = 2.0
    while t < t_until_ns:
        pts += [f"{t:.4f}n 0", f"{t + edge_ns:.4f}n {{vdd}}",
                f"{t + thigh_ns:.4f}n {{vdd}}", f"{t + thigh_ns + edge_ns:.4f}n 0"]
        t += tper_ns
    return " ".join(pts)


def _levels(prefix, node, code, nbits):
    return "\n".join(
        f"V{prefix}{b} lv_{prefix}{b} 0 {{{('vdd' if (code >> b) & 1 else '0')}}}\n"
        f"R{prefix}{b} lv_{prefix}{b} {node}{b} 1k" for b in range(nbits))


def channel_deck(title, header, netlist, *, vctrl, tper_ns, thigh_ns, t_stop_ns,
                 vin_pwl, code, mode8, t_conv_ns, counts, control="logic", hold_at_ns=None,
                 tstep_ns=1.0):
    """The whole channel.

    vin_pwl: list of (t_ns, V at IN) points; the 50 ohm generator's EMF is
    2 V - VCM so that IN (terminated in 50 ohm) takes V. WCLK runs from 2 ns with
    period tper and high time thigh; RUN falls at t_stop. Prints ts<k>, the last
    falling edge of each window (s), and vin_end, the input at the end.
    control = "logic": the logic in d_cosim: CONV rises at t_conv with MODE8 and
      TRIM = code at its inputs; after the conversion ADDR walks 0..15 and each
      code is printed as code<k>.
    control = "bench": no logic; the ramp is released at t_conv for `counts` counts
      from a 1 kohm driver; writes the ramp and comp<k> to TITLE_trips.txt (wrdata) and
      prints ramp_start_v / ramp_end_v at one count and at the last count.
    control = "none": no conversion, the ramp held in reset.
    hold_at_ns: where given, the held samples at that time are printed as hold<k>."""
    vd = vdd()
    emf = " ".join(f"{t}n {2 * v - VCM:.6f}" for t, v in vin_pwl)
    m8 = "vdd" if mode8 else "0"
    comps = bus("comp")
    if control == "logic":
        # read: ADDR steps every 8 counts (32 ns); the logic's read pipeline shows the
        # addressed code 5 counts after ADDR settles, so D is read 27 ns into each step
        t_rd = t_conv_ns + (counts + 12) * CCLK_NS + 2.0
        t_end = t_rd + 16 * 32
        addr = "\n".join(
            f"Va{b} as{b} 0 pulse(0 {{vdd}} {t_rd + 32 * (1 << b)}n 100p 100p "
            f"{32 * (1 << b) - 0.1}n {64 * (1 << b)}n)\nRa{b} as{b} addr{b} 1k"
            for b in range(4))
        din = " ".join(f"di{k}" for k in range(29, -1, -1))
        din_a = " ".join(f"di{k}" for k in range(29, 0, -1))
        dout = " ".join(f"do{k}" for k in range(18, -1, -1))
        drive = f"""
* ---- the logic in d_cosim. CCLK (250 MHz) goes to the logic alone, so it is a digital
* clock (XSPICE d_osc, 100 ps edges) and not an analog source: no analog block sees it,
* and the solver does not step through 500 clock edges a microsecond.
Vosc oscc 0 1
aclk oscc di0 cclk_osc
.model cclk_osc d_osc cntl_array=[0 2] freq_array=[{1e3 / CCLK_NS}e6 {1e3 / CCLK_NS}e6] duty_cycle=0.5
+ init_phase=0 rise_delay=100p fall_delay=100p
* bench levels into the logic: 1 kohm, 100 ps edges
Vrstn rstns 0 pwl(0 0 20n 0 20.1n {{vdd}})
Rrstn rstns rst_n 1k
Vconv convs 0 pwl(0 0 {t_conv_ns}n 0 {t_conv_ns + 0.1}n {{vdd}} {t_conv_ns + 40}n {{vdd}} {t_conv_ns + 40.1}n 0)
Rconv convs conv 1k
Vmode m8s 0 {{{m8}}}
Rmode m8s mode8 1k
{_levels("t", "trim", code, 6)}
{addr}
ain [addr3 addr2 addr1 addr0 {" ".join(f"comp{k}" for k in range(15, -1, -1))}
+ trim5 trim4 trim3 trim2 trim1 trim0 mode8 conv rst_n] [{din_a}] bridge_in
.model bridge_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=50p fall_delay=50p
actrl [{din}] [{dout}] cw_ctrl_logic
.model cw_ctrl_logic d_cosim simulation="ivlng" delay=300p sim_args=["{os.path.abspath(VVP)}"]
aout [{dout}] [d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 busy qt5 qt4 qt3 qt2 qt1 qt0 qm8 qrr] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=100p t_fall=100p
* the logic's output drivers (~1 kohm, a small standard cell) into the channel's pins. In the
* operating point the bridges show the logic's outputs low (ramp released) until its reset
* values arrive 300 ps in, so the ramp capacitor starts from its reset level (.ic) rather
* than from wherever a released ramp settles in DC.
.ic v(xch.rampc)=0.1
Rrr qrr ramp_rst 1k
Rm8 qm8 mode8_q 1k
""" + "\n".join(f"Rq{b} qt{b} trim_q{b} 1k" for b in range(6)) + """
Cl_busy busy 0 5f
Bdw dword 0 V = u(v(d0)-{vdd/2}) + 2*u(v(d1)-{vdd/2}) + 4*u(v(d2)-{vdd/2}) + 8*u(v(d3)-{vdd/2})
+ + 16*u(v(d4)-{vdd/2}) + 32*u(v(d5)-{vdd/2}) + 64*u(v(d6)-{vdd/2}) + 128*u(v(d7)-{vdd/2})
+ + 256*u(v(d8)-{vdd/2}) + 512*u(v(d9)-{vdd/2})
"""
        meas = "\n".join(f"meas tran code{a} find v(dword) at={t_rd + 32 * a + 27}n" for a in range(16))
        saves = "dword"
    elif control == "bench":
        t_rel = t_conv_ns
        t_last = t_rel + counts * CCLK_NS
        t_end = t_last + 20
        drive = f"""
* ---- no logic: the ramp released at t_rel for {counts} counts from a 1 kohm driver
Vrr rrs 0 pwl(0 {{vdd}} {t_rel}n {{vdd}} {t_rel + 0.1}n 0 {t_last}n 0 {t_last + 0.1}n {{vdd}})
Rrr rrs ramp_rst 1k
Vmode m8s 0 {{{m8}}}
Rmode m8s mode8_q 1k
{_levels("q", "trim_q", code, 6)}
""" + "\n".join(f"Cl{k} comp{k} 0 10f" for k in range(16))
        # the ramp and the comparator outputs go to a file; the bench script finds each
        # comparator's first rise (a meas that finds none would stop the run)
        meas = f"""wrdata {title.replace(" ", "_")}_trips.txt v(xch.ramp_a) {" ".join(f"v(comp{k})" for k in range(16))}
meas tran ramp_start_v find v(xch.ramp_a) at={t_rel + CCLK_NS}n
meas tran ramp_end_v find v(xch.ramp_a) at={t_last}n"""
        saves = "xch.ramp_a " + comps
    else:
        t_end = t_stop_ns + 2 * tper_ns + 40
        drive = """
* ---- no conversion in this run: the ramp held in reset
Vrr rrs 0 {vdd}
Rrr rrs ramp_rst 1k
Vmode m8s 0 {vdd}
Rmode m8s mode8_q 1k
""" + _levels("q", "trim_q", code, 6) + "\n" + "\n".join(f"Cl{k} comp{k} 0 10f" for k in range(16))
        meas = ""
        saves = ""
    meas_ts = "\n".join(f"meas tran ts{k} when v(xch.win{k})={vd / 2} fall=LAST" for k in range(16))
    saves += " " + " ".join(f"xch.win{k}" for k in range(16)) + " in"
    if hold_at_ns is not None:
        meas += "\n" + "\n".join(
            f"meas tran hold{k} find v(xch.xarr.hold{k}) at={hold_at_ns}n" for k in range(16))
        saves += " " + " ".join(f"xch.xarr.hold{k}" for k in range(16))
    return head(title, header, netlist) + f"""
* ---- input: 50 ohm generator
Vg gen 0 pwl({emf})
Rg gen in 50
* ---- delay-line control, write clock and run
Vct vcts 0 {vctrl}
Rct vcts vctrl 1k
* WCLK: whole periods from 2 ns until the line has stopped, then held low (a clock left
* running would only toggle the stopped line's input stage, and slow the simulation)
Vw wcs 0 pwl({_clock_pwl(tper_ns, thigh_ns, t_stop_ns + 3 * tper_ns)})
Rw wcs wclk 50
Vrun runs 0 pwl(0 {{vdd}} {t_stop_ns}n {{vdd}} {t_stop_ns + 0.1}n 0)
Rrun runs run 50
XCH in vcm vclr vctrl wclk run ramp_rst mode8_q trim_q0 trim_q1 trim_q2 trim_q3 trim_q4 trim_q5
+ {comps} vdd 0 cw_channel
{drive}
.control
set num_threads=1
save {saves}
tran {tstep_ns}n {t_end}n
{meas_ts}
meas tran vin_end find v(in) at={t_end - 1}n
{meas}
.endc
.end
"""
