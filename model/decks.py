import re

# BLOCK SIMULATION SETTINGS
BRANCH_CURRENTS = [0.01e-6, 0.02e-6, 0.035e-6, 0.05e-6, 0.075e-6, 0.1e-6, 0.15e-6, 0.2e-6, 0.25e-6,
                   0.3e-6, 0.4e-6, 0.5e-6, 0.6e-6, 0.7e-6, 0.8e-6, 0.9e-6, 1.0e-6, 1.1e-6, 1.2e-6,
                   1.35e-6, 1.5e-6, 1.7e-6, 1.9e-6, 2.2e-6]  # A, into the copy of M9
GATE_SWEEP = (-1.0, 1.3, 0.002)  # V
DRAIN_SWEEP = (0.0, 1.3, 0.05)  # V
REGULATOR_LEVELS = [0.05 * step for step in range(1, 11)]  # V peak at the source
REGULATOR_LEAD = 2e-6
# The regulator's level shifter and cascode nodes settle in a damped response of about
# 20 us. A 10 us step left I0 within 1.5 percent of a 40 us step at tt (32 MHz, 295 mV).
REGULATOR_HOLD = 10e-6
REGULATOR_POINTS = 12  # a cycle; I0 moved by 0.2 percent against 20
# 14 us read Re(Z) within 1.1 ohm of a 24 us run at tt (32 MHz), and 24 points a cycle read
# the steady amplitude 0.6 percent below 32 points, at three quarters of the CPU.
COMPARISON_TIME = 14e-6
COMPARISON_WINDOW = 2e-6
COMPARISON_POINTS = 24

# The zero-current state of the regulator is a DC solution too, so every deck that holds
# the regulator starts its operating point from the running state.
NODESET = """.nodeset v(vbp)={vdd-0.5} v(xreg.vbi)={vdd-0.5} v(xreg.vbr)={vdd-0.55} v(xreg.n7)=0.6 v(xreg.vg)=0.35
+ v(xreg.g6)=0.35 v(xreg.g8)=0.35 v(xreg.n7r)=0.35 v(xreg.s0)=0.2 v(xreg.vnb)=0.3 v(xreg.d6)=0.4
+ v(xreg.su)={vdd} v(sur)={vdd}"""


class NetlistError(ValueError):
    """A device that the decks copy is missing from the netlist under test."""


# DEVICE COPIES

def _subcircuit(text, cell):
    lines = re.sub(r"\n\+", " ", text).splitlines()
    inside, body = False, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif inside and words[0].lower() == ".ends":
            return body
        elif inside:
            body.append(line)
    raise NetlistError(f"no subcircuit {cell} in the netlist")


def device_copies(text, cell, nodes, model):
    """Parameters of each device of cell on the given four nodes, so that a deck can copy a
    device that extraction renumbers. Extraction may name drain and source either way round;
    such a device is copied with its drain and source junctions put back."""
    wanted = [node.lower() for node in nodes]
    swapped = [wanted[2], wanted[1], wanted[0], wanted[3]]
    found = []
    for line in _subcircuit(text, cell):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != model:
            continue
        terminals = [word.lower() for word in words[1:5]]
        if terminals == wanted:
            found.append(" ".join(words[5:]))
        elif terminals == swapped:
            turned = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            params = [turned.get(word.split("=", 1)[0].lower(), word.split("=", 1)[0]) + "=" + word.split("=", 1)[1]
                      if "=" in word else word for word in words[6:]]
            found.append(" ".join([words[5]] + params))
    if not found:
        raise NetlistError(f"no {model} on {' '.join(nodes)} in {cell}")
    return found


def copy_lines(devices, name, terminals):
    return "\n".join(f"{name}_{index} {terminals} {device}" for index, device in enumerate(devices, 1))


def m1_devices(netlist):
    return device_copies(netlist, "xosc_core", ["XO", "XG", "VSS", "VSS"], "sg13_lv_nmos")


def m9_devices(netlist):
    return device_copies(netlist, "xosc_reg", ["VBP", "VBP", "VDD", "VDD"], "sg13_lv_pmos")


# COMMON PARTS

def _controls(megahertz):
    high = "{vdd}"
    rq, rqb = (0, high) if megahertz == 12 else (high, 0)
    state = "RQ low" if megahertz == 12 else "RQ high"
    return f"""* SUPPLY AND CONTROLS ({megahertz} MHz range: {state})
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
venb enb 0 0
vrq rq 0 {rq}
vrqb rqb 0 {rqb}"""


def _includes(header, netlist, crystal):
    return f""".include "{header}"
.include "{netlist}"
.include "{crystal}\""""


def _number(value):
    return f"{value:.10g}"


# The core with its bias and clock loads, as the core and comparison decks hold it
CORE_BLOCKS = """* I0 is read through vi0, between the mirror's output and the core's drain.
xmirror vbp xo_mirror iclk rq rqb vdd 0 xosc_mirror
vi0 xo_mirror xo 0
xcore xi xo rq rqb en enb vdd 0 xosc_core
xclkext xi iclk en enb clk_raw vdd 0 xosc_clkext
cclk clk_raw 0 10f
xw_iclk iclk 0 cparasitic c=15f
xw_xi xi 0 cparasitic c=40f
xw_xo xo 0 cparasitic c=40f"""

PACKAGE = """xpackage xi xo pa pb vdd package
c0 pa pb 2p"""


# CORE

def _core_circuit(megahertz, header, netlist, crystal, m9, branch, extra=""):
    return f"""{_includes(header, netlist, crystal)}

{_controls(megahertz)}

* BIAS
* A copy of the regulator's output diode M9 takes the branch current, so the mirror sees
* VBP as the regulator drives it.
ibranch vbp 0 dc {branch}
{copy_lines(m9, "xcopy_m9", "vbp vbp vdd vdd")}
xw_vbp vbp 0 cparasitic c=30f

* BLOCKS
{CORE_BLOCKS}
{extra}
* PACKAGE, C0 AND TEST CURRENT
* The motional branch is replaced by a 1 A AC current into pa.
{PACKAGE}
iac pb pa dc 0 ac 1

.options rshunt=1e12"""


def core_deck(megahertz, header, netlist, crystal, m9):
    frequency = _number(megahertz * 1e6)
    sweep = " ".join(_number(current) for current in BRANCH_CURRENTS)
    return f"""core{megahertz}: core, mirror and extractor at set bias currents, impedance at the crystal pins, {megahertz} MHz range

{_core_circuit(megahertz, header, netlist, crystal, m9, "1u")}

.control
foreach branch {sweep}
  alter ibranch dc = $branch
  op
  let i0 = i(vi0)
  let vd0 = v(xo)
  let vg0 = v(xi)
  echo "bias $branch $&i0 $&vd0 $&vg0"
  ac lin 1 {frequency} {frequency}
  let z = v(pa)-v(pb)
  let zr = real(z)
  let zi = imag(z)
  let zg = mag(v(xi))
  echo "impedance $branch $&zr $&zi $&zg"
  * M1's gate XG takes the pin's swing through RS and CC.
  let kg = mag(v(xcore.xg))/mag(v(xi))
  echo "coupling $branch $&kg"
end
.endc
.end
"""


def noise_deck(megahertz, header, netlist, crystal, m9, branch):
    """The core deck's circuit at one branch current, with the noise at XO and at the pins."""
    frequency = _number(megahertz * 1e6)
    probe = """
* NOISE PROBE
* ixo carries no current; .noise refers the noise at XO to it, which gives the noise
* current that XO would drive into a short.
ixo xo 0 dc 0 ac 1
"""
    return f"""noise{megahertz}: core, mirror and extractor at the regulated I0, noise at XO and at the crystal pins, {megahertz} MHz range

{_core_circuit(megahertz, header, netlist, crystal, m9, _number(branch), probe)}

.control
op
let i0 = i(vi0)
let vd0 = v(xo)
echo "bias $&i0 $&vd0"
* Each single-frequency noise run leaves only its spectrum plot, which becomes the current one.
noise v(xo) ixo lin 1 {frequency} {frequency}
let density = inoise_spectrum
echo "noise_xo $&density"
noise v(pa,pb) iac lin 1 {frequency} {frequency}
let density = onoise_spectrum
echo "noise_pins $&density"
.endc
.end
"""


def supply_header(text, supply):
    """The corner's header with the supply parameter set to another value."""
    pattern = re.compile(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1:
        raise NetlistError("the header does not set vdd on exactly one .param line")
    return pattern.sub(f".param vdd={_number(supply)}", text)


def transfer_deck(header, m1):
    low, high, step = GATE_SWEEP
    drain_low, drain_high, drain_step = DRAIN_SWEEP
    return f"""m1: copy of the core's M1, drain current against gate and drain voltage

.include "{header}"

vgs_copy g1_copy 0 0
vds_copy d1_copy 0 0.6
{copy_lines(m1, "xcopy_m1", "d1_copy g1_copy 0 0")}

.control
set wr_singlescale
set wr_vecnames
dc vgs_copy {low} {high} {step} vds_copy {drain_low} {drain_high} {drain_step}
wrdata m1.txt v(d1_copy) i(vds_copy)
.endc
.end
"""


# REGULATOR

def regulator_steps():
    """Corners of the amplitude staircase as (time, volts)."""
    corners = [(0.0, 0.0), (REGULATOR_LEAD, 0.0)]
    time = REGULATOR_LEAD
    for level in REGULATOR_LEVELS:
        corners.append((time + 20e-9, level))
        time += REGULATOR_HOLD
        corners.append((time, level))
    return corners


def regulator_deck(megahertz, header, netlist, crystal):
    frequency = megahertz * 1e6
    corners = regulator_steps()
    source = " ".join(f"{_number(time)} {_number(level)}" for time, level in corners)
    step = _number(1 / frequency / REGULATOR_POINTS)
    return f"""reg{megahertz}: regulator and mirror with a sine on XI in amplitude steps, I0 against V1, {megahertz} MHz range

{_includes(header, netlist, crystal)}

{_controls(megahertz)}

* XI DRIVE
vamp amp 0 pwl({source})
bsig sig 0 v = 0.2 + v(amp)*sin(2*3.141592653589793*{_number(frequency)}*time)
rsig sig xi 200
cxi xi 0 4p

* BLOCKS
* The mirror's outputs are held where they sit in oscillation: XO near half the supply, and
* ICLK at the extractor's diode. I0 is the current into vxo.
xreg xi en enb vbp ampok sur vdd 0 xosc_reg
campok ampok 0 5f
xw_vbp vbp 0 cparasitic c=30f
xmirror vbp xo iclk rq rqb vdd 0 xosc_mirror
vxo xo 0 dc {{vdd/2}}
viclk iclk 0 dc 0.45

{NODESET}
.options rshunt=1e12

.control
* Run the transient fallback of the operating point for 200 us, as the rn benches do.
optran 1 1 1 100n 200u 0
save v(xi) i(vxo) v(ampok)
tran {step} {_number(corners[-1][0])} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata reg_{megahertz}.txt v(xi) i(vxo) v(ampok)
.endc
.end
"""


# TRANSISTOR COMPARISON

def comparison_deck(megahertz, header, netlist, crystal, motional_current, name):
    frequency = megahertz * 1e6
    step = _number(1 / frequency / COMPARISON_POINTS)
    return f"""{name}: regulator, mirror, core and extractor with the motional current of a steady oscillation, {megahertz} MHz range

{_includes(header, netlist, crystal)}

{_controls(megahertz)}

* BLOCKS
xreg xi en enb vbp ampok sur vdd 0 xosc_reg
xw_vbp vbp 0 cparasitic c=30f
{CORE_BLOCKS}

* PACKAGE, C0 AND MOTIONAL CURRENT
* The crystal's motional branch is a sine current between the package pins, raised over
* the first microsecond; C0 stays.
{PACKAGE}
bim pb pa i = {_number(motional_current)}*min(time/1u, 1)*sin(2*3.141592653589793*{_number(frequency)}*time)

{NODESET} v(xi)=0.3 v(xo)=0.7
.options rshunt=1e12

.control
optran 1 1 1 100n 200u 0
save v(xi) v(pa) v(pb) i(vi0)
tran {step} {_number(COMPARISON_TIME)} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(xi) v(pa) v(pb) i(vi0)
.endc
.end
"""
