"""Block runs for the model's command benches."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from converter_runs import RunError, execute, parse_figures  # noqa: E402

CODES = 16
OSCILLATOR_CODES = 12
TARGET_V = 1.5

# Stage clock at 2 MHz, inside the codes that 20 uA settles on, with each phase more than eight
# switch time constants long at slow_cold, so every cycle moves its whole charge
STAGE_PERIOD = 500e-9
STAGE_CYCLES = 3

# Tap nodes of the string, started near their divided values since the poly resistor model can
# settle on a false operating point
STRING_NODESET = (
    ".nodeset v(xdiv.tap0)={0.6290*vtop} v(xdiv.tap1)={0.6254*vtop} v(xdiv.tap2)={0.6218*vtop}\n"
    "+ v(xdiv.tap3)={0.6181*vtop} v(xdiv.tap4)={0.6145*vtop} v(xdiv.tap5)={0.6109*vtop}\n"
    "+ v(xdiv.tap6)={0.6073*vtop} v(xdiv.tap7)={0.6036*vtop} v(xdiv.tap8)={0.6000*vtop}\n"
    "+ v(xdiv.tap9)={0.5964*vtop} v(xdiv.tap10)={0.5927*vtop} v(xdiv.tap11)={0.5891*vtop}\n"
    "+ v(xdiv.tap12)={0.5855*vtop} v(xdiv.tap13)={0.5818*vtop} v(xdiv.tap14)={0.5782*vtop}\n"
    "+ v(xdiv.tap15)={0.5746*vtop} v(xdiv.lower)={0.4788*vtop} v(fb)={0.6*vtop}"
)


def temperature_label(temp):
    """Figure-name form of a temperature: 27c, m40c."""
    text = f"{abs(temp):g}".replace(".", "p")
    return f"{'m' if temp < 0 else ''}{text}c"


def run_deck(folder, name, text, names):
    """Run one deck in folder; return the named figures it echoed and its CPU seconds."""
    result, seconds = execute(folder, name, text)

    # Fail on errors and on an operating point that fell back to a transient one. A failed gmin
    # or source stepping is followed by the next method, and only the fallback leaves latches
    # undecided.
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.strip().lower()
        stepping = "stepping failed" in lowered
        if (lowered.startswith("error") or ("failed" in lowered and not stepping)
                or "timestep too small" in lowered or "transient op" in lowered):
            raise RunError(f"{name}: {line.strip()}")
    return parse_figures(result.stdout, names), seconds


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n"


def control_temps(temps):
    return " ".join(f"{temp:g}" for temp in temps)


def divider_deck(header, netlist, temps, codes=range(CODES)):
    """Tap voltage of each trim code with the string at 1.5 V, and the string's current at code 8."""
    lines = [f"""* ilmcap model divider taps
{includes(header, netlist)}
.param vtop = {TARGET_V}
.param code = 8
.param bit0 = {{code - 2*floor(code/2)}}
.param bit1 = {{floor(code/2) - 2*floor(code/4)}}
.param bit2 = {{floor(code/4) - 2*floor(code/8)}}
.param bit3 = {{floor(code/8)}}

* Output under test on the string, controller rail on the trim buffers
Vdiv vdiv 0 {{vtop}}
Vlog vlog 0 {{vtop}}

* Trim bits from standard cells
Vbit0 bitraw0 0 {{vtop*bit0}}
Vbit1 bitraw1 0 {{vtop*bit1}}
Vbit2 bitraw2 0 {{vtop*bit2}}
Vbit3 bitraw3 0 {{vtop*bit3}}
Xbuf0 bitraw0 0 0 vlog vlog trim0 sky130_fd_sc_hd__buf_1
Xbuf1 bitraw1 0 0 vlog vlog trim1 sky130_fd_sc_hd__buf_1
Xbuf2 bitraw2 0 0 vlog vlog trim2 sky130_fd_sc_hd__buf_1
Xbuf3 bitraw3 0 0 vlog vlog trim3 sky130_fd_sc_hd__buf_1

Xdiv vdiv 0 trim3 trim2 trim1 trim0 fb divider

* Comparator input load, its input device and its kickback cancel device
Xloadpair loaddrain fb loadsource 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadcancel loadcancel fb loadcancel 0 sky130_fd_pr__nfet_01v8 w=1.8 l=2 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
Vloaddrain loaddrain 0 {{vtop}}
Vloadsource loadsource 0 0.3
Vloadcancel loadcancel 0 0

{STRING_NODESET}

.control
set num_threads=1
save v(fb) i(vdiv)
"""]
    for temp in temps:
        label = temperature_label(temp)
        lines.append(f"* Read the taps at {temp:g} C")
        for code in codes:
            lines += [f"alterparam code = {code}", "reset", f"option temp = {temp:g}", "op",
                      f"let tap = v(fb)", f'echo "tap_v_{label}_code{code} = $&tap"']
            if code == 8:
                lines += ["let idiv = -i(vdiv)", f'echo "divider_a_{label} = $&idiv"']
        lines.append("")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def divider_names(temps, codes=range(CODES)):
    names = []
    for temp in temps:
        label = temperature_label(temp)
        names += [f"tap_v_{label}_code{code}" for code in codes]
        if 8 in codes:
            names.append(f"divider_a_{label}")
    return names


def read_divider(figures, temps):
    """Tap ratios of all codes per temperature, and the string's current at the first temperature."""
    taps = {}
    for temp in temps:
        label = temperature_label(temp)
        taps[f"{temp:g}"] = [figures[f"tap_v_{label}_code{code}"] / TARGET_V for code in range(CODES)]
    return taps, figures[f"divider_a_{temperature_label(temps[0])}"]


def read_ratio(figures, temp, code):
    return figures[f"tap_v_{temperature_label(temp)}_code{code}"] / TARGET_V


def comparator_deck(header, netlist, temps, first_span=15e-3, first_trials=11, later_span=3e-3, later_trials=8,
                    decisions=True):
    """Trip point of the comparator at each temperature, and with decisions, its charge and timing.

    The trip is the tap level above vref at which the comparator stops firing, so a positive trip
    raises the output. The first temperature searches the whole span, and each later one a narrow
    span around the first result.
    """
    first = temps[0]
    lines = [f"""* ilmcap model comparator
{includes(header, netlist)}
.param vctl = {TARGET_V}
.param ratio = 0.6
.param period = 200n
.param shift = 0
.param clocklow = 0
.param clockhigh = {{vctl}}

* Controller rail, with the comparator on its own source
Vcmp vcmp 0 {{vctl}}
Vlog vlog 0 {{vctl}}

* Reference through its source impedance
Vref vrefsrc 0 {{vref}}
Rref vrefsrc inp 100k

* Divider equivalent at vref + shift, 75 Mohm string and the divider's ratio capacitors
Vtop vtop 0 {{(vref + shift)/ratio}}
Rtop vtop inn 30Meg
Rbot inn 0 45Meg
Xctop vtop inn sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5
Xcbot inn 0 sky130_fd_pr__cap_mim_m3_1 w=27.6 l=27.6

* Clock from a standard cell, rising at 100 and 300 ns
Vclkraw clkraw 0 PULSE({{clocklow}} {{clockhigh}} {{period/2}} 1n 1n {{period/2 - 1n}} {{period}})
Xclkbuf clkraw 0 0 vlog vlog clk sky130_fd_sc_hd__buf_2

Xdut vcmp 0 clk inp inn fire comparator

* Next stages, a driver input and the sequencer's input cell
Xdriver fire 0 0 vlog vlog driverin sky130_fd_sc_hd__inv_2
Xsequencer fire 0 0 vlog vlog sequencerin sky130_fd_sc_hd__buf_2

* Start the output latch cleared, since the operating point can leave it in either state or between them
.ic v(xdut.held)=0 v(xdut.heldn)={{vctl}}

.control
set num_threads=1
save v(clk) v(fire) v(vlog) v(xdut.clkb) v(xdut.dinp) v(xdut.dinn) i(vcmp)
setplot const
let lower = 0
let upper = 0
let middle = 0
let trial = 0
let centre = 0
let leaklow = 0
"""]
    for temp in temps:
        label = temperature_label(temp)
        span, trials = (first_span, first_trials) if temp == first else (later_span, later_trials)
        lines.append(f"""* Search the tap for the trip point at {temp:g} C, one decision at the second edge per trial
setplot const
let const.lower = const.centre - {span:g}
let const.upper = const.centre + {span:g}
let const.trial = 0
while const.trial lt {trials}
  let const.middle = (const.lower + const.upper)/2
  set middle = "$&const.middle"
  alterparam shift = $middle
  reset
  option temp = {temp:g}
  tran 0.4n 400n 0 0.4n
  meas tran rail find v(vlog) at=10n
  meas tran decision find v(fire) at=390n
  if decision gt rail/2
    let const.lower = const.middle
  else
    let const.upper = const.middle
  end
  let const.trial = const.trial + 1
end
setplot const
let trip = (const.lower + const.upper)/2
let margin = min(trip - (const.centre - {span:g}), (const.centre + {span:g}) - trip)
echo "trip_v_{label} = $&trip"
echo "trip_margin_v_{label} = $&margin"
""")
        if temp == first:
            lines.append("let const.centre = trip\n")
    if decisions:
        lines.append(f"""* Decide 1 mV on each side of the trip point at {first:g} C, and take each decision's charge
setplot const
let fireside = const.centre - 1e-3
let quietside = const.centre + 1e-3
set fireside = "$&fireside"
set quietside = "$&quietside"
alterparam shift = $fireside
reset
option temp = {first:g}
tran 0.1n 520n 0 0.1n
meas tran rail find v(vlog) at=10n
let half = rail/2
meas tran firelevel find v(fire) at=390n
meas tran qfire integ i(vcmp) from=299n to=499n
meas tran tclkb when v(xdut.clkb)=$&half rise=1 td=299n
meas tran tdropplus when v(xdut.dinp)=1.0 fall=1 td=299n
meas tran tdropminus when v(xdut.dinn)=1.0 fall=1 td=299n
let integration = min(tdropplus, tdropminus) - tclkb
echo "fire_level_v = $&firelevel"
echo "fire_charge_c = $&qfire"
echo "integration_s = $&integration"
alterparam shift = $quietside
reset
option temp = {first:g}
tran 0.1n 520n 0 0.1n
meas tran quietlevel find v(fire) at=390n
meas tran qquiet integ i(vcmp) from=299n to=499n
echo "quiet_level_v = $&quietlevel"
echo "quiet_charge_c = $&qquiet"

* Hold the clock low, then high with the tap 20 mV above the trip point, for the leakage
let highside = const.centre + 20e-3
set highside = "$&highside"
alterparam shift = $highside
alterparam clockhigh = 0
reset
option temp = {first:g}
tran 10n 2u 0 10n
meas tran ilow avg i(vcmp) from=1u to=2u
let const.leaklow = ilow
alterparam clocklow = {TARGET_V}
alterparam clockhigh = {TARGET_V}
reset
option temp = {first:g}
tran 10n 2u 0 10n
meas tran ihigh avg i(vcmp) from=1u to=2u
let leakage = -(const.leaklow + ihigh)/2
echo "leakage_a = $&leakage"
""")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_names(temps, decisions=True):
    names = []
    for temp in temps:
        label = temperature_label(temp)
        names += [f"trip_v_{label}", f"trip_margin_v_{label}"]
    if decisions:
        names += ["fire_level_v", "fire_charge_c", "integration_s", "quiet_level_v", "quiet_charge_c", "leakage_a"]
    return names


def read_trips(figures, temps, resolution=1e-4):
    """Trip point per temperature; a search that ended at the edge of its span fails."""
    trips = {}
    for temp in temps:
        label = temperature_label(temp)
        if figures[f"trip_margin_v_{label}"] < resolution:
            raise RunError(f"the comparator's trip point at {temp:g} C lies outside the searched span")
        trips[f"{temp:g}"] = figures[f"trip_v_{label}"]
    return trips


def noise_deck(header, netlist, temp, trip, bandwidth, drop=0.25, low=1e3):
    """Input noise of the comparator, clock high, inputs at the trip point, pair drains held part way down.

    The inductors hold the pair's drains at their level during the integration at DC and open at
    the noise frequencies. The noise is integrated from low to bandwidth.
    """
    return f"""* ilmcap model comparator noise
{includes(header, netlist)}
* Controller rail, clock held high so the tail conducts
Vcmp vcmp 0 {TARGET_V}
Vclk clk 0 {TARGET_V}

* Inputs at the trip point
Vplus inp 0 DC {{vref}} AC 1
Vminus inn 0 {{vref + {trip:.6g}}}

* Pair drains held {drop:g} V below the rail
Vdrain drainbias 0 {TARGET_V - drop:g}
Lplus drainbias xdut.dinp 1k
Lminus drainbias xdut.dinn 1k

Xdut vcmp 0 clk inp inn fire comparator

* Solve with the sparse package, since KLU breaks the noise analysis
.options sparse

.control
set num_threads=1
option temp = {temp:g}
op
let pair_a = -i(vdrain)
echo "pair_a = $&pair_a"
noise v(xdut.dinp, xdut.dinn) vplus dec 20 {low:g} {bandwidth:.6g}
let noise_v_rms = inoise_total
echo "noise_v_rms = $&noise_v_rms"
.endc
.end
"""


NOISE_NAMES = ("pair_a", "noise_v_rms")


def oscillator_deck(header, netlist, temp):
    """Frequency and supply current of every oscillator code, selects held for each run."""
    return f"""* ilmcap model oscillator
{includes(header, netlist)}
.param code=11 vsup={TARGET_V}
.param sel0={{(0 < 7 - code) ? vsup : 0}} sel1={{(1 < 7 - code) ? vsup : 0}}
.param sel2={{(2 < 7 - code) ? vsup : 0}} sel3={{(3 < 7 - code) ? vsup : 0}}
.param sel4={{(4 < 7 - code) ? vsup : 0}} sel5={{(5 < 7 - code) ? vsup : 0}}
.param sel6={{(6 < 7 - code) ? vsup : 0}}
.param mir0={{(code >= 8) ? vsup : 0}} mir1={{(code >= 9) ? vsup : 0}}
.param mir2={{(code >= 10) ? vsup : 0}} mir3={{(code >= 11) ? vsup : 0}}

* Supplies, the oscillator and its select buffers each on its own source
vout vout 0 {{vsup}}
vselect vselect 0 {{vsup}}
vlogic vlogic 0 {{vsup}}
ibias 0 ibias {{ibias}}

* Selects from the standard-cell buffers that the sequencer drives
vsel6 s6 0 {{sel6}}
vsel5 s5 0 {{sel5}}
vsel4 s4 0 {{sel4}}
vsel3 s3 0 {{sel3}}
vsel2 s2 0 {{sel2}}
vsel1 s1 0 {{sel1}}
vsel0 s0 0 {{sel0}}
vmir3 t3 0 {{mir3}}
vmir2 t2 0 {{mir2}}
vmir1 t1 0 {{mir1}}
vmir0 t0 0 {{mir0}}
xbuf6 s6 0 0 vselect vselect c6 sky130_fd_sc_hd__buf_2
xbuf5 s5 0 0 vselect vselect c5 sky130_fd_sc_hd__buf_2
xbuf4 s4 0 0 vselect vselect c4 sky130_fd_sc_hd__buf_2
xbuf3 s3 0 0 vselect vselect c3 sky130_fd_sc_hd__buf_2
xbuf2 s2 0 0 vselect vselect c2 sky130_fd_sc_hd__buf_2
xbuf1 s1 0 0 vselect vselect c1 sky130_fd_sc_hd__buf_2
xbuf0 s0 0 0 vselect vselect c0 sky130_fd_sc_hd__buf_2
xbufm3 t3 0 0 vselect vselect m3 sky130_fd_sc_hd__buf_2
xbufm2 t2 0 0 vselect vselect m2 sky130_fd_sc_hd__buf_2
xbufm1 t1 0 0 vselect vselect m1 sky130_fd_sc_hd__buf_2
xbufm0 t0 0 0 vselect vselect m0 sky130_fd_sc_hd__buf_2

* Ready high, as once the output is up, from the power stage's output inverter
rready vlogic ready 10k

xosc vout 0 ibias ready c6 c5 c4 c3 c2 c1 c0 m3 m2 m1 m0 clk oscillator

* Clock loads
* 30 fF stands for the comparator's clock gates (estimated load).
cstrongarm clk 0 30f
xdriver clk 0 0 vlogic vlogic driver_in sky130_fd_sc_hd__inv_2
xbridge clk 0 0 vlogic vlogic bridge_in sky130_fd_sc_hd__buf_2

* Start the ramp at a third of the rail, near the lower threshold, so the first edge comes within a period
.ic v(xosc.ramp)={{vsup/3}}

* Gear integration, with the truncation error tolerance at 1 in place of 7:
* at steps near 1 us the trapezoidal rule rang where the trigger's direction
* node a switches, and steps of 45 ns there still made false clock edges at
* low codes.
.options method=gear trtol=1

.control
set num_threads=1
save v(clk) i(vout) i(vselect)
setplot const
let code = 0
let guess = 0.28e-6 * 1.93^11
let window = 12

* Time two periods of each code after two from the start, with its supply charge over them
* Each later code's window follows from the periods of the code below, and the step is held near 1/320 of a period.
while const.code lt {OSCILLATOR_CODES}
  set codevalue = "$&const.code"
  let tstop = const.window * const.guess
  let tmax = const.guess / 400
  alterparam code = $codevalue
  reset
  option temp = {temp:g}
  tran $&tmax $&tstop 0 $&tmax
  meas tran top max v(clk)
  let half = top/2
  meas tran tfirst when v(clk)=$&half fall=3
  meas tran tlast when v(clk)=$&half fall=5
  meas tran qosc integ i(vout) from=$&tfirst to=$&tlast
  meas tran qsel integ i(vselect) from=$&tfirst to=$&tlast
  let frequency = 2/(tlast - tfirst)
  let current = -(qosc + qsel)/(tlast - tfirst)
  echo "frequency_hz_code$codevalue = $&frequency"
  echo "current_a_code$codevalue = $&current"
  let const.guess = (tlast - tfirst)/3.4
  let const.window = 7
  let const.code = const.code + 1
end
.endc
.end
"""


def oscillator_names():
    return [f"{kind}_code{code}" for code in range(OSCILLATOR_CODES) for kind in ("frequency_hz", "current_a")]


def read_oscillator(figures):
    frequencies = [figures[f"frequency_hz_code{code}"] for code in range(OSCILLATOR_CODES)]
    currents = [figures[f"current_a_code{code}"] for code in range(OSCILLATOR_CODES)]
    return frequencies, currents


def stage_deck(header, netlist, temp, vins, period=STAGE_PERIOD, warm=1, cycles=STAGE_CYCLES, step=1e-9):
    """Charge per switching cycle of the power stage and its drivers, with the output held at 1.5 V.

    Each cycle fires, as when every edge fires. Every supply is sensed on its own source. The idle
    currents come from the operating point, with the clock and fire low.
    """
    stop = (warm + cycles + 0.5) * period
    start = (warm + 0.5) * period
    end = start + cycles * period
    lines = [f"""* ilmcap model power stage
{includes(header, netlist)}
.param vbattery = 3.0
.param period = {period:g}

* Battery through its source impedance; stage and drivers sensed apart
Vbattery battery 0 {{vbattery}}
Rbattery battery vin 0.5
Vstagein vin stagein 0
Vdriverin vin driverin 0

* Output held at 1.5 V; stage and drivers sensed apart
Vhold hold 0 DC {TARGET_V} AC 1
Rhold hold vout 20
Vstageout vout stageout 0
Vdriverout vout driverout 0

* Clock and fire from standard cells on their own rail; fire rises 5 ns after each rising edge and
* falls at the next, as when the comparator fires on every edge
Vlog vlog 0 {TARGET_V}
Vclkraw clkraw 0 PULSE(0 {TARGET_V} {{period/2}} 1n 1n {{period/2 - 1n}} {{period}})
Vfireraw fireraw 0 PULSE(0 {TARGET_V} {{period/2 + 5n}} 1n 1n {{period - 7n}} {{period}})
Xclkbuf clkraw 0 0 vlog vlog clk sky130_fd_sc_hd__buf_2
Xfirebuf fireraw 0 0 vlog vlog fire sky130_fd_sc_hd__buf_2

Xdrv driverin driverout 0 clk fire ready_hv g1 g2 g3 g4 g5 g6 g7 drivers
Xps stagein stageout 0 g1 g2 g3 g4 g5 g6 g7 ready_hv ready power_stage

.control
set num_threads=1
save v(ready_hv) v(battery) i(vstagein) i(vdriverin) i(vstageout) i(vdriverout)
"""]
    for index, vin in enumerate(vins):
        lines.append(f"""* Run the stage from {vin:g} V
alterparam vbattery = {vin:g}
reset
option temp = {temp:g}
op
let ready = v(ready_hv)/v(battery)
echo "ready_share_{index} = $&ready"
let idle = i(vstagein)
echo "stage_in_idle_a_{index} = $&idle"
let idle = -i(vstageout)
echo "stage_out_idle_a_{index} = $&idle"
let idle = i(vdriverin)
echo "driver_in_idle_a_{index} = $&idle"
let idle = i(vdriverout)
echo "driver_out_idle_a_{index} = $&idle"
ac lin 1 10k 10k
let output_f = imag(i(vstageout))/(2*pi*10e3)
echo "output_f_{index} = $&output_f"
tran {step:.4g} {stop:.6g} 0 {step:.4g}
meas tran qstagein integ i(vstagein) from={start:.6g} to={end:.6g}
meas tran qstageout integ i(vstageout) from={start:.6g} to={end:.6g}
meas tran qdriverin integ i(vdriverin) from={start:.6g} to={end:.6g}
meas tran qdriverout integ i(vdriverout) from={start:.6g} to={end:.6g}
let charge = qstagein
echo "stage_in_c_{index} = $&charge"
let charge = -qstageout
echo "stage_out_c_{index} = $&charge"
let charge = qdriverin
echo "driver_in_c_{index} = $&charge"
let charge = qdriverout
echo "driver_out_c_{index} = $&charge"
""")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


STAGE_KINDS = ("ready_share", "stage_in_idle_a", "stage_out_idle_a", "driver_in_idle_a", "driver_out_idle_a",
               "output_f", "stage_in_c", "stage_out_c", "driver_in_c", "driver_out_c")


def stage_names(vins):
    return [f"{kind}_{index}" for index in range(len(vins)) for kind in STAGE_KINDS]


def read_stage(figures, vins, period=STAGE_PERIOD, cycles=STAGE_CYCLES):
    """Per-cycle charges of the stage at each battery voltage, idle currents taken out."""
    window = cycles * period
    entries = []
    for index, vin in enumerate(vins):
        value = {kind: figures[f"{kind}_{index}"] for kind in STAGE_KINDS}
        if value["ready_share"] < 0.9:
            raise RunError(f"ready_hv is not high at the stage's operating point from {vin:g} V")
        charge_in = (value["stage_in_c"] - value["stage_in_idle_a"] * window) / cycles
        charge_out = (value["stage_out_c"] - value["stage_out_idle_a"] * window) / cycles
        entries.append({
            "vin_v": vin,
            "output_v": TARGET_V,
            "charge_in_c": charge_in,
            "charge_out_c": charge_out,
            "driver_in_c": (value["driver_in_c"] - value["driver_in_idle_a"] * window) / cycles,
            "driver_out_c": (value["driver_out_c"] - value["driver_out_idle_a"] * window) / cycles,
            "idle_in_a": value["stage_in_idle_a"] + value["driver_in_idle_a"],
            "idle_out_a": -value["stage_out_idle_a"] + value["driver_out_idle_a"],
            "output_f": value["output_f"],
        })
    return entries
