"""Block testbenches of the model characterisation."""
from pathlib import Path

PERIOD_PS = 416.667
# Carrier of the path testbench: rising from 0.1 ns, 30 ps edges
CARRIER_START_PS = 100.0
LINE_CODES = 32
LINE_CYCLES = 2
# Cycles before the first code of the delay-line run, and the time by which a code leads its cycle
LINE_LEAD_CYCLES = 2
LINE_CODE_LEAD_PS = 300.0
CODE_EDGE_PS = 30.0

# Enable run, times in ns: EN rises and falls in turn, the retiming clock rises for 0.2 ns at each
# CLOCK time and for good at the last, and the latch carriers fall and rise in turn from high
ENABLE_EN_NS = (0.3, 1.8, 2.9, 4.2, 5.4, 6.7)
ENABLE_CLOCK_NS = (0.9, 2.1, 3.2, 4.5, 5.7, 6.4)
ENABLE_LATCH_NS = (1.5, 4.1, 5.1, 6.6)
# The last fall meets the clock held high, so it is not retimed
ENABLE_RETIMED_RISES = 3
ENABLE_RETIMED_FALLS = 2
# en_late falls up to 3.2 ns after the last EN fall at the slow corners, and the clears and the gates
# take up to 1.3 ns more
ENABLE_STOP_NS = 11.5
ENABLE_EDGE_NS = 0.025
CLOCK_HIGH_NS = 0.2

CARRIER = ("vcarrier carrier 0 pwl(0 {vmid/2} 0.1n {vmid/2} 0.13n {vmid} 0.30833n {vmid} 0.33833n 0\n"
           "+ 0.51667n 0 0.54667n {vmid} 0.725n {vmid} 0.755n 0 0.93333n 0) r=0.51667n\n")

PATHS = """\
xbuffer rfin buffered vmid 0 input_buffer
xdelay_line buffered delay_out code0 code1 code2 code3 code4 vmid 0 delay_line
xrx_low delay_out rx_low_out vmid 0 rx_low
xchain_low rx_low_out car_low vmid 0 chain_low
xdelay_fixed buffered fixed_out vmid 0 delay_fixed
xrx_high fixed_out rx_high_out vddh vmid 0 rx_high
xchain_high rx_high_out car_high vddh vmid 0 chain_high

* Enable clock loads, as in the carrier path testbench
xload_retime_n 0 car_low 0 0 sg13_lv_nmos w=10.3u l=0.13u ng=2 as=3.5p ad=1.96p ps=21.96u pd=11.06u
xload_retime_p vmid car_low vmid vmid sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xload_latch_low_n 0 car_low 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xload_latch_low_p vmid car_low vmid vmid sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xload_latch_high_n vmid car_high vmid 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xload_latch_high_p vddh car_high vddh vddh sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
"""


class DeckError(ValueError):
    """A testbench that can't be derived from its source."""


def head(title, header, netlist, root):
    return (f"Yerlin model characterisation: {title}\n"
            f".include {header}\n.include {netlist}\n.include {Path(root) / 'benches' / 'harness.inc'}\n\n")


def stack(header, netlist, root):
    """Output stack held by DC inputs, OUT forced by a source."""
    return head("output stack on-resistance, full current and OUT capacitance", header, netlist, root) + """\
* Ideal rails
vvddh vddh 0 {vdd}
vvmid vmid 0 {vmid}

* Low side on: carriers low, enabled, MODE 0
xlow 0 vmid vmid 0 vmid vddh gn_low gp_low out_low vddh vmid 0 core
vout_low out_low 0 0.05

* High side on: carriers high, enabled
xhigh vmid vmid vmid 0 vddh vddh gn_high gp_high out_high vddh vmid 0 core
vout_high out_high 0 {vdd-0.05}

* Both sides off: EN and en_late low, MODE 0
* OUT ramps from 0 to VDDH in 200 ps, and the charge is read once the current has died away.
xoff 0 0 0 0 vmid vmid gn_off gp_off out_off vddh vmid 0 core
vout_off out_off 0 pwl(0 0 50p 0 250p {vdd})

* The bench load's pad, charged alike
xpad pad bondpad
xcpad pad 0 cparasitic c=100f
vpad pad 0 pwl(0 0 50p 0 250p {vdd})

.csparam rail_top={vdd}
.option method=gear
.tran 1p 400p
.save v(out_off) i(vout_off) v(pad) i(vpad) i(vout_low) i(vout_high)

.control
set filetype=binary
op
let ron_current_n = i(vout_low)
let ron_current_p = i(vout_high)
echo "ron_current_n = $&ron_current_n"
echo "ron_current_p = $&ron_current_p"
let full_low = rail_top
let full_high = 0
alter vout_low dc = $&full_low
alter vout_high dc = $&full_high
op
let full_current_n = i(vout_low)
let full_current_p = i(vout_high)
echo "full_current_n = $&full_current_n"
echo "full_current_p = $&full_current_p"
alter vout_low dc = 0.05
let back = rail_top - 0.05
alter vout_high dc = $&back
run
write stack.raw
.endc
.end
"""


def paths(header, netlist, root, stop_ns):
    """Both carrier paths at code 10000 into the drawn core and the bench load, the core on its own rails."""
    return head("carrier paths at code 10000", header, netlist, root) + f"""\
* Path rails, the core's own rails and the bench driver's
vvddh vddh 0 {{vdd}}
vvmid vmid 0 {{vmid}}
vvddh_core vddh_core 0 {{vdd}}
vvmid_core vmid_core 0 {{vmid}}
vdrive drive 0 {{vmid}}

* Carrier from a bench driver
{CARRIER}xdrive_rf carrier rfin drive 0 bench_drive

* Code 10000, held
vcode4 code4 0 {{vmid}}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* Carrier paths
{PATHS}
* Drawn core, enabled, into the bench load
xcore car_low vmid_core vmid_core 0 car_high vddh_core gn gp out vddh_core vmid_core 0 core
xload out load 0 bench_load

.tran 2p {stop_ns}n
.save v(rfin) v(buffered) v(delay_out) v(fixed_out) v(rx_low_out) v(rx_high_out) v(car_low) v(car_high)
+ v(gn) v(gp) v(out) i(vvddh) i(vvmid) i(vvddh_core) i(vvmid_core)

.control
set filetype=binary
run
write paths.raw
.endc
.end
"""


def code_schedule(codes=LINE_CODES, cycles=LINE_CYCLES):
    """Start time in ps of each code's first cycle, the code taking effect LINE_CODE_LEAD_PS before it."""
    return [CARRIER_START_PS + (LINE_LEAD_CYCLES + cycles * code) * PERIOD_PS for code in range(codes)]


def code_sources(codes=LINE_CODES, cycles=LINE_CYCLES):
    """PWL sources of the inverted code bits, stepping from code 0 to codes - 1."""
    starts = code_schedule(codes, cycles)
    lines = []
    for bit in range(5):
        # Inverted level: a bench inverter drives each code input
        points = ["0 {vmid}"]
        level = 0
        for code, start in zip(range(codes), starts):
            value = (code >> bit) & 1
            if value != level:
                change = start - LINE_CODE_LEAD_PS
                before = "{vmid}" if level == 0 else "0"
                after = "0" if value else "{vmid}"
                points += [f"{change:.3f}p {before}", f"{change + CODE_EDGE_PS:.3f}p {after}"]
                level = value
        lines.append(f"vcode{bit} code{bit}_inverted 0 pwl({' '.join(points)})")
        lines.append(f"xdrive_c{bit} code{bit}_inverted code{bit} vmid 0 bench_inverter")
    return "\n".join(lines) + "\n"


def line_stop_ns(codes=LINE_CODES, cycles=LINE_CYCLES):
    return (code_schedule(codes, cycles)[-1] + cycles * PERIOD_PS) / 1000 + 0.05


def line(header, netlist, root, codes=LINE_CODES, cycles=LINE_CYCLES):
    """Both carrier paths without the core, the delay line stepping through every code."""
    return head("delay line at every code", header, netlist, root) + f"""\
* Rails and the bench driver's
vvddh vddh 0 {{vdd}}
vvmid vmid 0 {{vmid}}
vdrive drive 0 {{vmid}}

* Carrier from a bench driver
{CARRIER}xdrive_rf carrier rfin drive 0 bench_drive

* Code schedule
* Each code holds for two carrier cycles and changes 300 ps ahead of the first, which is measured. With one
* cycle a code the next change reached the line while the falling edge was still inside it.
{code_sources(codes, cycles)}
* Carrier paths
{PATHS}
.tran 5p {line_stop_ns(codes, cycles):.4f}n
.save v(buffered) v(delay_out)

.control
set filetype=binary
run
write line.raw
.endc
.end
"""


def derived(source, title, header, netlist, root, replace=()):
    """A project testbench with the characterisation's models and cells, and optional exact replacements."""
    lines = Path(source).read_text().split("\n")
    body = []
    for line in lines[1:]:
        if line.startswith(".include circuits/"):
            continue
        if line == ".include benches/harness.inc":
            continue
        body.append(line)
    text = "\n".join(body)
    for old, new in replace:
        if text.count(old) != 1:
            raise DeckError(f"{source}: '{old}' is not there exactly once")
        text = text.replace(old, new)
    return head(title, header, netlist, root) + text


def detector(header, netlist, root):
    return derived(Path(root) / "benches" / "detector.sp", "detector offsets", header, netlist, root)


def core(header, netlist, root):
    return derived(Path(root) / "benches" / "core.sp", "drawn core into the bench load", header, netlist, root)


def core_open(header, netlist, root):
    """The core testbench with the pad alone at OUT."""
    return derived(Path(root) / "benches" / "core.sp", "drawn core with the pad alone", header, netlist, root,
                   replace=(("xload out load 0 bench_load cs={cs}", "xpad out bondpad\nxcpad out 0 cparasitic c=100f"),
                            (".save v(load) v(out)", ".save v(out)"),
                            ("write core.raw", "write core_open.raw")))


def levels(changes, first, second):
    """PWL points of a wave that starts at first and moves to the other level at each change (ns)."""
    points = [f"0 {first}"]
    level, other = first, second
    for change in changes:
        points += [f"{change:g}n {level}", f"{change + ENABLE_EDGE_NS:g}n {other}"]
        level, other = other, level
    return " ".join(points)


def clock_changes(rises=ENABLE_CLOCK_NS):
    """Rising and falling edges of the retiming clock, high for CLOCK_HIGH_NS and for good from the last rise."""
    changes = []
    for rise in rises[:-1]:
        changes += [rise, rise + CLOCK_HIGH_NS]
    return changes + [rises[-1]]


def enable(header, netlist, root):
    """Enable path into the drawn core on steady rails, each clock and carrier a few edges from PWL sources."""
    return head("enable path delays", header, netlist, root) + f"""\
* Rails and the bench drivers'
vvddh vddh 0 {{vdd}}
vvmid vmid 0 {{vmid}}
vdrive drive 0 {{vmid}}

* EN and the retiming clock
* EN rises and falls three times. Each change leads the clock edge that takes it by at least 0.3 ns, and
* EN stays low for at most 1.3 ns, less than the release delay, so en_late falls once, after the last fall, with
* the clock held high.
ven en_level 0 pwl({levels(ENABLE_EN_NS, 0, "{vmid}")})
xdrive_en en_level en drive 0 bench_drive
vclock clock_src 0 pwl({levels(clock_changes(), 0, "{vmid}")})
xdrive_clock clock_src retime_clock drive 0 bench_drive

* Latch and gate carriers, in phase in both domains
* They open after the first retimed edge has reached the latches, stay open for the next two, close before
* the fourth and open after it, and close for good before EN falls for the last time. Each latch thus
* takes each edge of EN from its opening edge and from its input.
vlatch latch_src 0 pwl({levels(ENABLE_LATCH_NS, "{vmid}", 0)})
bcar_high car_high_src 0 v = v(latch_src) + {{vmid}}
xdrive_low latch_src car_low drive 0 bench_drive
xdrive_high car_high_src car_high vddh vmid bench_drive

* Enable path as placed at the top level
xrelease en en_late en_f vmid 0 release_delay
xretime en retime_clock en_late en_f en_r vmid 0 en_retime
xshift_high en_r en_h_n vddh vmid 0 level_shift_high
xshift_low en_r en_l_n vmid 0 level_shift_low
xshift_clear en_late late_h_n vddh vmid 0 level_shift_high
xshift_clear_low en_late late_l_n vmid 0 level_shift_low
xclear_low late_l_n clear_low vmid 0 clear_delay
xlatch_low en_l_n car_low clear_low en_lq vmid 0 0 enable_latch
xlatch_high en_h_n car_high late_h_n en_hq vddh vmid 0 enable_latch

* Drawn core in MODE 1, the latches' load, with the pad alone at OUT
xcore car_low en_lq en_late vmid car_high en_hq gn gp out vddh vmid 0 core
xpad out bondpad
xcpad out 0 cparasitic c=100f

.option method=trap
.tran 5p {ENABLE_STOP_NS:g}n
.save v(en) v(en_late) v(retime_clock) v(car_low) v(car_high) v(en_r) v(en_h_n) v(en_l_n) v(en_lq) v(en_hq)
+ v(gn) v(gp)

.control
set filetype=binary
run
write enable.raw
.endc
.end
"""
