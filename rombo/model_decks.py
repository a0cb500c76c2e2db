"""ngspice decks that measure the parameters of the real-number model on the transistors."""

import re

FREQ_CAP = 1e3
M1_FORWARD_FA = (-16, -8, -4, -2, -1, 0, 1)
M1_REVERSE_SHARE = (0.3, 0.5, 0.7)
M1_STRONG_FA = (-1e4, -1e5, -1e6, -3e6, -1e7, -3e7, -1e8)
M1_STRONG_RAMP = 10
SWITCH_NA = (-10, 10)

PREAMBLE = """\
* supplies, common mode, ptat currents
vdd vdda 0 {{vdd}}
vsettle settledrive 0 {settle}
rsettle settledrive settle 1k
vddd vddd 0 {{vddd}}
vcm vcm 0 2.4
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15

* electrode
.subckt electrode tissue site
rseries tissue mid 10k
cdl mid site 1.5n
rleak mid site 1g
.ends
"""

LOADS = """\
* three more channels' M1 gate area on VG, so the loop carries four channels
xm1b vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1c vcm vg vcm vcm sg13_hv_pmos w=1u l=40u
xm1d vcm vg vcm vcm sg13_hv_pmos w=1u l=40u

* next stage, deselected, column held by another channel
xfollow vdda vddd 0 out 0 vbn vbp col rf_follow
vcol col 0 1.9
"""

NODESETS = ".nodeset v(xamp.inn)=2.4 v(out)=2.4\n.nodeset " + " ".join(
    f"v(xamp.m1_{k})=2.4" for k in range(1, 20)) + "\n" + ".nodeset v(xbias.f)=0\n"

BIAS = "xbias vdda vddd 0 ir vcm settle vg s2 s2 vbn vbp vbnc vbpc setn setp rf_bias\n"


def head(title, header, netlist):
    return f"{title}\n.include {header}\n.include {netlist}\n\n"


def channel(header, netlist, title, settle="0", fb="out", extra="", ac=False, start=None):
    """Bias loop, one channel on the electrode and the bench loads, as amp_ac. With start, every
    node begins at its voltage there instead of the nodesets on INN, OUT and the M1 chain."""
    return (head(title, header, netlist) + PREAMBLE.format(settle=settle)
            + f"vsig tissue vcm dc 0{' ac 1' if ac else ''}\nxelectrode tissue in electrode\n\n" + BIAS
            + f"xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out {fb} rf_amp\n\n" + LOADS + extra + "\n"
            + (NODESETS if start is None else nodesets(start)))


def nodesets(voltages, per_line=8):
    """.nodeset cards for every circuit node of an operating point. Nodes inside a compact model
    (named with #) are left out, since ngspice cannot address them there."""
    nodes = [(name, value) for name, value in voltages.items() if "#" not in name]
    if not nodes:
        raise ValueError("the operating point holds no circuit node")
    cards = [f"v({name})={value:.12g}" for name, value in nodes]
    lines = [".nodeset " + " ".join(cards[k:k + per_line]) for k in range(0, len(cards), per_line)]
    return "* every node from the channel at rest\n" + "\n".join(lines) + "\n"


def subcircuit(netlist_text, name):
    """The element lines of one subcircuit, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", netlist_text)
    if not match:
        raise ValueError(f"subcircuit {name} not found in the netlist")
    lines = []
    for line in match[2].split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.split("$")[0].strip())
    return match[1].split(), lines


def capacitors(netlist_text):
    """The capacitors of rf_amp (MIM plates and extracted coupling), with lower-case nodes."""
    _, lines = subcircuit(netlist_text, "rf_amp")
    found = []
    for line in lines:
        words = line.split()
        if words[0][0] in "xX" and len(words) > 3 and words[3].lower() == "cap_cmim":
            found.append((words[0], words[1].lower(), words[2].lower(), " ".join(words[3:])))
        elif words[0][0] in "cC" and len(words) >= 4:
            found.append((words[0], words[1].lower(), words[2].lower(), " ".join(words[3:])))
    if not any({a, b} == {"in", "inn"} for _, a, b, _ in found):
        raise ValueError("rf_amp has no capacitor between IN and INN")
    return found


def caps_deck(header, netlist, netlist_text):
    """rf_amp's capacitors alone, every node held by a source, admittances at 1 kHz."""
    caps = capacitors(netlist_text)
    nodes = sorted({node for _, a, b, _ in caps for node in (a, b)} - {"0"})
    lines = [head("rf_amp capacitors at the corner", header, netlist).rstrip(), "", "* plates and coupling"]
    lines += [f"{name}_c n_{a} n_{b} {rest}" for name, a, b, rest in caps]
    lines += ["", "* every node held"]
    lines += [f"vn_{node} n_{node} 0 dc 0 ac 0" for node in nodes]
    drive = {"in": ["in"], "out": [n for n in ("out", "fb") if n in nodes]}
    lines += ["", ".control", "set num_threads=1"]
    for label, driven in drive.items():
        lines += [f"alter vn_{node} acmag=1" for node in driven]
        lines += [f"ac lin 1 {FREQ_CAP:g} {FREQ_CAP:g}",
                  f"let {label}_inn = imag(i(vn_inn))/(2*pi*{FREQ_CAP:g})",
                  f"let {label}_all = -imag(" + "+".join(f"i(vn_{node})" for node in driven) + f")/(2*pi*{FREQ_CAP:g})",
                  f"print {label}_inn {label}_all"]
        lines += [f"alter vn_{node} acmag=0" for node in driven]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ota_deck(header, netlist):
    """INN, IN and OUT held by sources: admittances of INN and OUT, and the OTA's transconductance."""
    body = (head("rf_amp with its inputs and output held", header, netlist) + PREAMBLE.format(settle="0") + "\n" + BIAS
            + "xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp\n\n"
            + "* held nodes\nvin in 0 2.4\nvinn xamp.inn 0 dc 2.4 ac 0\nvout out 0 dc 2.4 ac 0\n\n" + LOADS)
    return body + f"""
.control
set num_threads=1
optran 1 1 1 0 0 0
op

* inn driven
alter vinn acmag=1
ac lin 1 {FREQ_CAP:g} {FREQ_CAP:g}
let c_inn = -imag(i(vinn))/(2*pi*{FREQ_CAP:g})
let gm = real(i(vout))
print c_inn gm
alter vinn acmag=0

* out driven, feedback capacitance at 1 kHz and at 0.1 Hz, where the M1 chain's own capacitance takes some away
alter vout acmag=1
ac lin 1 {FREQ_CAP:g} {FREQ_CAP:g}
let c_out = -imag(i(vout))/(2*pi*{FREQ_CAP:g})
let c3_high = imag(i(vinn))/(2*pi*{FREQ_CAP:g})
print c_out c3_high
ac lin 1 0.1 0.1
let c3_low = imag(i(vinn))/(2*pi*0.1)
let go = -real(i(vout))
print c3_low go
.endc
.end
"""


def swing_deck(header, netlist, table):
    """INN swept with OUT free: the OTA's output limits."""
    body = (head("rf_amp output swing, INN swept", header, netlist) + PREAMBLE.format(settle="0") + "\n" + BIAS
            + "xamp vdda 0 in vcm vg vbn vbp vbnc vbpc setn setp out out rf_amp\n\n"
            + "* held nodes\nvin in 0 2.4\nvinn xamp.inn 0 dc 2.4\n\n" + LOADS)
    return body + f"""
.control
set num_threads=1
optran 1 1 1 0 0 0
* at ff_hot a sweep point fell to gmin and source stepping with the default 50 iterations
option itl2=500
dc vinn 2.39 2.41 10u
set wr_singlescale
set wr_vecnames
wrdata {table} v(out)
.endc
.end
"""


def stb_deck(header, netlist, table):
    """Tian probe loop gain, as amp_stb, written as a table."""
    probe = "* loop broken between the OTA output and its feedback network\nvstb fb out dc 0\niprobe 0 fb dc 0 ac 0\n"
    return channel(header, netlist, "channel loop gain by the Tian probe", fb="fb", extra=probe) + f"""
.control
set num_threads=1
optran 1 1 1 0 0 0
op
alter @vstb[acmag]=1
ac dec 20 0.1 100meg
let v_volt = v(fb)
let i_volt = vstb#branch
alter @vstb[acmag]=0
alter iprobe acmag=1
ac dec 20 0.1 100meg
let v_curr = v(fb)
let i_curr = vstb#branch
let loop = -1/(1-1/(2*(ac1.i_volt*v_curr-ac1.v_volt*i_curr)+ac1.v_volt+i_curr))
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
set wr_singlescale
set wr_vecnames
wrdata {table} loop_mag loop_deg
.endc
.end
"""


def rest_deck(header, netlist, raw):
    """The channel as the injection runs have it, with no current into INN, at the corner's own
    tolerances: SETTLE high, then swept down to 0 V, each point from the last, so that every latch
    ends as a settle pulse leaves it. The last point is written as an ASCII raw file."""
    extra = "* bench current into INN\niinj 0 xamp.inn dc 0\n"
    return channel(header, netlist, "channel at rest after a settle pulse", settle="{vddd}", extra=extra) + f"""
.control
set num_threads=1
optran 1 1 1 0 0 0
op
let high = v(settledrive)
let step = -high/60
dc vsettle $&high 0 $&step
set filetype=ascii
write {raw}
.endc
.end
"""


def injection_deck(header, netlist, currents_fa, settle="0", prefix="m1", tight=True, ramp=0, levels=False, start=None):
    """Operating points of the closed-loop channel with bench currents into INN.

    With ramp > 0 the currents are reached in one DC sweep from zero, in that many steps from each
    current to the next, for currents large enough that an operating point from scratch may not
    converge. With levels, V(INN) - VCM is printed as well. start gives every node's voltage to begin from."""
    lines = [".control", "set num_threads=1", "optran 1 1 1 0 0 0"]
    if tight:
        lines += ["* INN carries femtoamperes, so the current and voltage tolerances are tightened. The",
                  "* extracted channel with its settle switches then needs more than the default 100 Newton",
                  "* iterations, and without them the operating point fell to gmin and source stepping.",
                  "option abstol=1e-17 vntol=1e-10 itl1=1000"]
    if ramp:
        lines += [f"dc vramp 0 {len(currents_fa)} {1 / ramp:.6g}"]
    for index, current in enumerate(currents_fa):
        amps = current * 1e-15
        if ramp:
            point = (index + 1) * ramp
            lines += [f"let {prefix}_v{index} = (v(out)-v(xamp.inn))[{point}]"]
            level = f"(v(xamp.inn)-v(vcm))[{point}]"
        else:
            lines += [f"alter iinj dc = {amps:.6g}", "op", f"let {prefix}_v{index} = v(out)-v(xamp.inn)"]
            level = "v(xamp.inn)-v(vcm)"
        lines += [f"let {prefix}_i{index} = {amps:.6g}", f"print {prefix}_i{index} {prefix}_v{index}"]
        if levels:
            lines += [f"let {prefix}_n{index} = {level}", f"print {prefix}_n{index}"]
    lines += [".endc", ".end", ""]
    extra = "* bench current into INN\niinj 0 xamp.inn dc 0\n"
    if ramp:
        # every point of the sweep starts from the one before, so each current is reached from the last
        table = ", ".join(["0,0"] + [f"{k + 1},{current * 1e-15:.6g}" for k, current in enumerate(currents_fa)])
        extra += f"vramp ramp 0 dc 0\nbramp 0 xamp.inn i=pwl(v(ramp), {table})\n"
    return channel(header, netlist, "M1 law from currents into INN", settle=settle, extra=extra, start=start) + "\n".join(lines)


def reference_deck(header, netlist, table):
    """Closed-loop AC through the electrode, as amp_ac."""
    return channel(header, netlist, "closed-loop channel through the electrode", ac=True) + f"""
.control
set num_threads=1
optran 1 1 1 0 0 0
op
let delta_mv = 1000*abs(v(out)-v(xamp.inn))
print delta_mv
ac dec 50 1m 1meg
let gain_db = vdb(out)
set wr_singlescale
set wr_vecnames
wrdata {table} gain_db
.endc
.end
"""


def follower_deck(header, netlist):
    """rf_follow selected, input swept over the channel's output range, as follow_dc."""
    return head("rf_follow shift and gain", header, netlist) + """\
* supplies
vdd vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias lines from bench PTAT currents into the unit devices of the bias contract
bibn vdda vbn i=0.5u*(temper+273.15)/310.15
xmbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u
bibp vbp 0 i=0.5u*(temper+273.15)/310.15
xmbp vbp vbp vdda vdda sg13_hv_pmos w=4u l=2u

* one channel selected onto the column
vin in 0 1.7
vsel sel 0 {vddd}
x1 vdda vddd 0 in sel vbn vbp col rf_follow
cwire_col col 0 1p

.control
set num_threads=1
dc vin 1.0 2.45 0.01
let shift = v(col) - v(in)
meas dc follow_shift_1v05 find shift at=1.05
meas dc follow_shift_1v7 find shift at=1.7
meas dc follow_shift_2v4 find shift at=2.4
.endc
.end
"""


def buffer_deck(header, netlist, table):
    """rf_buf into the sample capacitor, stepped down and up, as buf_step."""
    return head("rf_buf step into the sample capacitor", header, netlist) + f"""\
* supplies
vdd vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}
vsettle settledrive 0 0
rsettle settledrive settle 1k

* shared bias
bir vdda ir i=0.5u*(temper+273.15)/310.15
bi1 vg 0 i=30p*(temper+273.15)/310.15
vcm vcm 0 2.4
{BIAS}
* column-like source, 50 ns edges, then a 20 mV step with a 1 ns edge for the small-signal time constant
vcol src 0 dc 2.55 pwl(0 2.55 1u 2.55 1.05u 1.25 5u 1.25 5.05u 2.55 9u 2.55 9.001u 2.53 13u 2.53)
rcol src col 5k
ccol col 0 1p

* buffer, sample switch and capacitor
xbuf vdda 0 vbn vbp col aout rf_buf
rsw aout samp 100
csamp samp 0 10p

.control
set num_threads=1
op
tran 0.5n 13u 0 1n
set wr_singlescale
set wr_vecnames
wrdata {table} v(src) v(col) v(aout)
.endc
.end
"""
