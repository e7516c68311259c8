"""Read path model against transistors"""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sense_offset import (NUMBER, SLICES, SearchError, environment_paths, inner, kit_cells, measure_offsets,
                          run_batch, supply_of, trim_bits)

ROOT = Path(__file__).resolve().parent.parent
ROWS, COLUMNS = 16, 16
CODE_LIMIT = 31

# Each slice holds one code in the sensed-node and read-path decks, so two reads give every code
# at both sides. Row 0 and row 1 of column address 0 hold opposite bits under slices 0 to 2.
CODES = (0, CODE_LIMIT, -CODE_LIMIT, 0)
STORED = ((0, 0, 0, 1), (1, 1, 1, 0))

# The offset search gives one slice each code of the model's offset line, and code 16 as a check on it.
OFFSET_CODES = (0, CODE_LIMIT, -CODE_LIMIT, 16)
OFFSET_WINDOW_MV = (-130.3, 129.7)
OFFSET_STEPS = 10

# The slew of the sensed node is taken over its first 100 mV of split from the wordline's mid-rise,
# the split that the replica aims for.
SLEW_SPLIT_MV = 100.0

# The timing deck's first cycle is a read whose CKT rises at 1.1 ns and falls at 5 ns.
READ_CYCLE_NS = 5.0

PERIOD_NS = 10.0
EDGE_NS = 0.1


class ModelError(SearchError):
    pass


def figures(text, names=None):
    """The 'name = number' lines of an ngspice log, as a dict, of the given names or of every name; one printed twice raises."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*$", text):
        if names is not None and name not in names:
            continue
        if name in found:
            raise ModelError(f"{name} printed twice")
        found[name] = float(value)
    return found


def need(values, names, deck):
    """The named figures of a deck's log; a missing one raises."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ModelError(f"{deck}: no {', '.join(missing)} in its log")
    return [values[name] for name in names]


def corner_deck(text, header, netlist):
    """A block deck of benches/blocks on signoff's corner: its own model, cell and corner lines replaced."""
    kept, dropped = [], 0
    for line in text.splitlines():
        if re.match(r"(?i)^\s*(\.lib\s+cornerMOSlv\.lib|\.include\s+sg13g2_stdcell\.spice|\.include\s+\S*spice/\w+\.spice"
                    r"|\.param\s+vdd\s*=|\.temp\s)", line):
            dropped += 1
            continue
        # Under signoff's header, with KLU, source stepping alone ends in NaN at ss, so gmin stepping stays on.
        if re.match(r"(?i)^\s*\.options\s+gminsteps\s*=\s*0\s*$", line):
            continue
        kept.append(line)
    if dropped < 3:
        raise ModelError(f"the block deck '{kept[0] if kept else ''}' has no model, cell or corner lines to replace")
    return "\n".join([kept[0], *includes(header, netlist), *kept[1:], ""])


def read_cycle_only(deck):
    """The timing block's deck cut to its first cycle, a read, timing the wordline to SAE alone."""
    start, end = deck.find("\n.control\n"), deck.find("\n.endc\n")
    if start < 0 or end < start or not re.search(r"(?m)^tran\s", deck[start:end]):
        raise ModelError("the replica deck has no control section with a transient")
    control = [
        ".control",
        "set num_threads=1",
        "save v(sae) v(dwl) v(vdd)",
        f"tran 10p {READ_CYCLE_NS:g}n",
        "let half = v(vdd)[0] / 2",
        "meas tran dwl_sae trig v(dwl) val=$&half rise=1 targ v(sae) val=$&half rise=1",
        "let wordline_to_sae_ns = dwl_sae * 1e9",
        "print wordline_to_sae_ns",
    ]
    return deck[:start + 1] + "\n".join(control) + deck[end:]


def includes(header, netlist):
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    if not re.search(r"(?im)^\.subckt\s+sg13g2_buf_4\b", Path(netlist).read_text()):
        lines.append(f'.include "{kit_cells()}"')
    return lines


def cell_states(stored):
    """.ic lines of every array cell: rows 0 and 1 of the selected columns as stored, a checkerboard elsewhere."""
    states = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            bit = (row + column) % 2
            if row < len(stored) and column % 4 == 0:
                bit = stored[row][column // 4]
            states.append(f"v(xarray.xc_{row}_{column}.q)={'{vdd}' if bit else 0} v(xarray.xc_{row}_{column}.qb)={0 if bit else '{vdd}'}")
    return [".ic " + " ".join(states[index:index + 4]) if index == 0 else "+ " + " ".join(states[index:index + 4])
            for index in range(0, len(states), 4)]


def buffered(name, pwl, cell="sg13g2_buf_4"):
    return [f"V{name} {name}_in 0 pwl({pwl})", f"XB{name} {name} {name}_in vstim 0 {cell}"]


def pulse_pwl(pulses):
    """PWL text of a logic line high over each (start, end) in ns, with 100 ps edges."""
    points = ["0 0"]
    for start, end in pulses:
        points += [f"{start:g}n 0", f"{start + EDGE_NS:g}n {{vdd}}", f"{end:g}n {{vdd}}", f"{end + EDGE_NS:g}n 0"]
    return " ".join(points)


def static_inputs(names_levels):
    lines = []
    for name, level in names_levels.items():
        lines += [f"V{name} {name}_in 0 {'{vdd}' if level else 0}", f"XB{name} {name} {name}_in vstim 0 sg13g2_buf_1"]
    return lines


def trims():
    return {f"trim{6 * slice_ + bit}": level for slice_, code in enumerate(CODES) for bit, level in enumerate(trim_bits(code))}


def bitlines():
    return (" ".join(f"bl{column}" for column in range(COLUMNS)) + " "
            + " ".join(f"blb{column}" for column in range(COLUMNS)))


def read_window(cycle):
    """Start and end in ns of a read's clock high phase, and of the precharge release around it."""
    start = 1.0 + cycle * PERIOD_NS
    return start, start + PERIOD_NS / 2


def split_measures(netlist_text):
    """Measures of each slice's split at SAE's mid-rise in each read, signed by the stored bit."""
    lines = ["let half = v(vdd)[0] / 2"]
    for cycle, stored in enumerate(STORED):
        lines.append(f"meas tran tsae{cycle} when v(sae)=$&half rise={cycle + 1}")
        lines.append(f"meas tran twl{cycle} when v(wl{cycle})=$&half rise=1")
        lines.append(f"let wordline_to_sae{cycle}_ns = (tsae{cycle} - twl{cycle}) * 1e9")
        for slice_ in range(SLICES):
            lines.append(f"meas tran p{cycle}_{slice_} find v(sa_p{slice_}) at=tsae{cycle}")
            lines.append(f"meas tran n{cycle}_{slice_} find v(sa_n{slice_}) at=tsae{cycle}")
            sign = 1 if stored[slice_] else -1
            lines.append(f"let split{cycle}_{slice_}_mv = {sign} * (p{cycle}_{slice_} - n{cycle}_{slice_}) * 1e3")
        lines.append(f"print wordline_to_sae{cycle}_ns " + " ".join(f"split{cycle}_{slice_}_mv" for slice_ in range(SLICES)))
    return lines


def read_deck_head(title, header, netlist, reads):
    """Title, corner, supplies, and the precharges and row clock of the reads from kit buffers."""
    lines = [title, *includes(header, netlist), ".options method=gear reltol=1e-4", "", "VDD vdd 0 {vdd}", "VSTIM vstim 0 {vdd}", ""]

    # Release both precharges with the clock and restore them after each read
    precharge = pulse_pwl([(start - 0.1, end + 0.3) for start, end in reads])
    lines += buffered("pch_n", precharge)
    lines += buffered("spch_n", precharge, "sg13g2_buf_1")
    lines += buffered("ckr", pulse_pwl(reads))
    return lines


def sensed_node_deck(header, netlist):
    """Array, mux and sense core: two reads with SAE held low, so each sensed node slews freely."""
    text = Path(netlist).read_text()
    reads = [read_window(cycle) for cycle in range(len(STORED))]
    lines = read_deck_head("Arksense sensed node: slew of each slice input in a read with SAE held low", header, netlist, reads)
    for cycle, (start, end) in enumerate(reads):
        lines += buffered(f"wl{cycle}", pulse_pwl([(start + 0.3, end)]))
    lines += static_inputs({"low": 0, **trims()})
    rows = " ".join(f"wl{row}" if row < len(STORED) else "low" for row in range(ROWS))
    lines += ["", f"xarray {bitlines()} {rows} pch_n vdd 0 array",
              f"xcolmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 {bitlines()} low low low low low low low ckr low spch_n vdd 0 colmux",
              "xsense so0 so1 so2 so3 sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 low "
              + " ".join(f"trim{index}" for index in range(24)) + " vdd 0 sense_core"]
    lines += [f"XQ{slice_} qload{slice_} so{slice_} vdd 0 sg13g2_inv_1" for slice_ in range(SLICES)]
    lines += ["", *cell_states(STORED), latch_states(text), "", ".control", "set num_threads=1",
              "save v(vdd) " + " ".join(f"v(wl{cycle})" for cycle in range(len(STORED)))
              + " " + " ".join(f"v(sa_p{slice_}) v(sa_n{slice_})" for slice_ in range(SLICES)),
              f"tran 20p {read_window(len(STORED) - 1)[1]:g}n", "let half = v(vdd)[0] / 2"]
    for cycle, stored in enumerate(STORED):
        lines.append(f"meas tran twl{cycle} when v(wl{cycle})=$&half rise=1")
        for slice_ in range(SLICES):
            falling = f"sa_n{slice_}" if stored[slice_] else f"sa_p{slice_}"
            other = f"sa_p{slice_}" if stored[slice_] else f"sa_n{slice_}"
            lines.append(f"let gap{cycle}_{slice_} = v({other}) - v({falling})")
            lines.append(f"meas tran tsplit{cycle}_{slice_} when gap{cycle}_{slice_}={SLEW_SPLIT_MV / 1000:g} rise=1 from={read_window(cycle)[0]:g}n")
            lines.append(f"let slew{cycle}_{slice_}_mv_ns = {SLEW_SPLIT_MV:g} / ((tsplit{cycle}_{slice_} - twl{cycle}) * 1e9)")
        lines.append("print " + " ".join(f"slew{cycle}_{slice_}_mv_ns" for slice_ in range(SLICES)))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_path_deck(header, netlist):
    """Decoder, array, mux, sense core and replica timing: two self-timed reads with the clocks from kit buffers."""
    text = Path(netlist).read_text()
    reads = [read_window(cycle) for cycle in range(len(STORED))]
    lines = read_deck_head("Arksense read path: split at SAE in two self-timed reads", header, netlist, reads)
    lines += buffered("ckt", pulse_pwl(reads))
    row_one = pulse_pwl([(reads[1][0] - 3.0, reads[1][1] + 1.0)])
    lines += buffered("al2", row_one, "sg13g2_buf_1")
    lines += static_inputs({"low": 0, **trims()})
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines += ["", f"xdecoder {wordlines} ckr al2 low low low wloff vdd 0 decoder",
              f"xarray {bitlines()} {wordlines} pch_n vdd 0 array",
              f"xcolmux sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 {bitlines()} low low low low low low low ckr sae spch_n vdd 0 colmux",
              "xsense so0 so1 so2 so3 sa_p0 sa_p1 sa_p2 sa_p3 sa_n0 sa_n1 sa_n2 sa_n3 sae "
              + " ".join(f"trim{index}" for index in range(24)) + " vdd 0 sense_core",
              "xtiming sae wloff dwl ckt low low vdd 0 timing"]
    lines += [f"XQ{slice_} qload{slice_} so{slice_} vdd 0 sg13g2_inv_1" for slice_ in range(SLICES)]
    lines += ["", *cell_states(STORED), latch_states(text), "", ".control", "set num_threads=1",
              "save v(vdd) v(sae) " + " ".join(f"v(wl{cycle})" for cycle in range(len(STORED)))
              + " " + " ".join(f"v(sa_p{slice_}) v(sa_n{slice_})" for slice_ in range(SLICES)),
              f"tran 20p {reads[-1][0] + 3.0:g}n", *split_measures(text), ".endc", ".end", ""]
    return "\n".join(lines)


def latch_states(netlist_text):
    """Start each slice's SR latch at 0, so the operating point cannot leave it balanced."""
    return ".ic " + " ".join(f"v(xsense.{inner(netlist_text, slice_, 'q').split('.', 1)[1]})=0 "
                             f"v(xsense.{inner(netlist_text, slice_, 'qb').split('.', 1)[1]})={{vdd}}"
                             for slice_ in range(SLICES))


def noise_deck(header, netlist):
    """The noise bench's deck with signoff's corner and cells included."""
    lines = (ROOT / "benches/noise.sp").read_text().splitlines()
    return "\n".join([lines[0], *includes(header, netlist), *lines[1:], ""])


def sensed_capacitances(read_ua, slews):
    """C_S in fF of each side at codes -31, 0 and +31, from the read current and each slice's slew.

    slews[cycle][slice] is in mV/ns. A stored 0 slews SA_P and a stored 1 slews SA_N; slices of
    equal code are averaged.
    """
    found = {}
    for cycle, stored in enumerate(STORED):
        for slice_, bit in enumerate(stored):
            slew = slews[cycle][slice_]
            if not slew > 0:
                raise ModelError(f"slice {slice_} in read {cycle}: slew {slew} mV/ns is not positive")
            found.setdefault(("pn"[bit], CODES[slice_]), []).append(1000.0 * read_ua / slew)
    sides = {}
    for side in "pn":
        values = []
        for code in (-CODE_LIMIT, 0, CODE_LIMIT):
            if (side, code) not in found:
                raise ModelError(f"no slew of side {side} at code {code}")
            values.append(sum(found[side, code]) / len(found[side, code]))
        sides[side] = values
    return sides


def offset_lines(offsets):
    """The model's offset at codes -31, 0 and +31, and its error at code 16, from one search of OFFSET_CODES."""
    at = dict(zip(OFFSET_CODES, offsets))
    line = [at[-CODE_LIMIT], at[0], at[CODE_LIMIT]]
    predicted = at[0] + (at[CODE_LIMIT] - at[0]) * 16 / CODE_LIMIT
    return line, predicted - at[16]


def model_splits(parameters, folder):
    """Split of every slice in each read of STORED at CODES, from the model in Icarus."""
    image = Path(folder) / "model_reads.vvp"
    sources = [str(ROOT / "model/arksense_model.sv"), str(ROOT / "model/model_reads.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog: {compiled.stderr.strip()}")
    arguments = [f"+{name}={value}" for name, value in parameters.items()]
    arguments.append("+codes=" + ",".join(str(code) for code in CODES))
    arguments += [f"+stored{cycle}=" + "".join(str(bit) for bit in reversed(stored)) for cycle, stored in enumerate(STORED)]
    done = subprocess.run(["vvp", "-N", str(image), *arguments], capture_output=True, text=True)
    (Path(folder) / "model_reads.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"vvp exited with {done.returncode}: {done.stdout[-400:]}{done.stderr[-400:]}")
    return parse_model_reads(done.stdout)


def parse_model_reads(text):
    """splits[read][slice] in mV from the model's log; a missing or repeated read raises."""
    splits = {}
    for read, slice_, value in re.findall(rf"(?m)^read (\d+) slice (\d+) code -?\d+ stored [01] split_mv = ({NUMBER})$", text):
        key = (int(read), int(slice_))
        if key in splits:
            raise ModelError(f"the model printed read {read} slice {slice_} twice")
        splits[key] = float(value)
    expected = {(cycle, slice_) for cycle in range(len(STORED)) for slice_ in range(SLICES)}
    if set(splits) != expected:
        raise ModelError(f"the model printed {len(splits)} splits, not the {len(expected)} reads of the read path")
    return [[splits[cycle, slice_] for slice_ in range(SLICES)] for cycle in range(len(STORED))]


def split_errors(model, transistors):
    """|model - transistors| / transistors in percent, read by read; a split at or below zero raises."""
    errors = []
    for model_read, transistor_read in zip(model, transistors, strict=True):
        for predicted, measured in zip(model_read, transistor_read, strict=True):
            if not measured > 0:
                raise ModelError(f"a transistor read has a split of {measured} mV, so the model has nothing to meet")
            errors.append(100.0 * abs(predicted - measured) / measured)
    return errors


def main():
    header, netlist, folder = environment_paths()
    folder.mkdir(parents=True, exist_ok=True)
    supply = supply_of(header)
    say = lambda text: print(text, flush=True)  # noqa: E731
    say(f"model bench at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, {supply:g} V, in {folder}")

    # read current
    values = figures(run_batch(corner_deck((ROOT / "benches/blocks/array_read.sp").read_text(), header, netlist), folder, "array_read"))
    read_bl, read_blb = need(values, ["read_bl_ua", "read_blb_ua"], "array_read")
    read_ua = (read_bl + read_blb) / 2
    say(f"read current {read_bl:.3f} and {read_blb:.3f} uA")

    # replica delay
    replica = read_cycle_only(corner_deck((ROOT / "benches/blocks/timing_replica.sp").read_text(), header, netlist))
    values = figures(run_batch(replica, folder, "timing_replica"))
    replica_ns, = need(values, ["wordline_to_sae_ns"], "timing_replica")
    say(f"wordline to SAE {replica_ns:.4f} ns")

    # sensed node
    values = figures(run_batch(sensed_node_deck(header, netlist), folder, "sensed_node"))
    slews = [need(values, [f"slew{cycle}_{slice_}_mv_ns" for slice_ in range(SLICES)], "sensed_node") for cycle in range(len(STORED))]
    sensed = sensed_capacitances(read_ua, slews)
    say("sensed capacitance at codes -31, 0, +31: SA_P " + ", ".join(f"{value:.2f}" for value in sensed["p"])
        + " fF, SA_N " + ", ".join(f"{value:.2f}" for value in sensed["n"]) + " fF")

    # offset line
    offsets = measure_offsets(list(OFFSET_CODES), header, netlist, folder / "offset", *OFFSET_WINDOW_MV, OFFSET_STEPS, log=say)
    offset_line, offset_error = offset_lines(offsets)

    # noise
    # The noise bench prints its operating-point figures twice, by measure and by print, so only noise_mv is read.
    noise_mv, = need(figures(run_batch(noise_deck(header, netlist), folder, "noise"), ["noise_mv"]), ["noise_mv"], "noise")

    # transistor reads
    values = figures(run_batch(read_path_deck(header, netlist), folder, "read_path"))
    transistors = [need(values, [f"split{cycle}_{slice_}_mv" for slice_ in range(SLICES)], "read_path") for cycle in range(len(STORED))]
    path_delays = need(values, [f"wordline_to_sae{cycle}_ns" for cycle in range(len(STORED))], "read_path")

    # model reads
    parameters = {"read_ua": f"{read_ua:.6g}", "replica_ns": f"{replica_ns:.6g}", "noise_mv": f"{noise_mv:.6g}",
                  "sensed_p_ff": ",".join(f"{value:.6g}" for value in sensed["p"]),
                  "sensed_n_ff": ",".join(f"{value:.6g}" for value in sensed["n"])}
    parameters |= {f"offset{slice_}_mv": ",".join(f"{value:.6g}" for value in offset_line) for slice_ in range(SLICES)}
    model = model_splits(parameters, folder)
    errors = split_errors(model, transistors)

    # report
    for cycle, stored in enumerate(STORED):
        for slice_ in range(SLICES):
            say(f"read {cycle} slice {slice_} code {CODES[slice_]:+d} stored {stored[slice_]}: model {model[cycle][slice_]:.2f} mV, "
                f"transistors {transistors[cycle][slice_]:.2f} mV")
    print(f"read_ua = {read_ua:.4f}")
    print(f"replica_ns = {replica_ns:.4f}")
    for cycle, delay in enumerate(path_delays):
        print(f"path_wordline_to_sae_ns = {delay:.4f}")
    for side in "pn":
        for value in sensed[side]:
            print(f"sensed_{side}_ff = {value:.3f}")
    for code, value in zip((-CODE_LIMIT, 0, CODE_LIMIT), offset_line):
        print(f"offset_mv = {value:.4f}")
    print(f"offset_line_error_mv = {offset_error:.4f}")
    print(f"step_mv = {(offset_line[2] - offset_line[0]) / (2 * CODE_LIMIT):.4f}")
    print(f"noise_mv = {noise_mv:.5f}")
    for cycle, stored in enumerate(STORED):
        for slice_ in range(SLICES):
            if CODES[slice_] == 0:
                print(f"split_code0_mv = {model[cycle][slice_]:.3f}")
    for read in model:
        for value in read:
            print(f"split_mv = {value:.3f}")
    for read in transistors:
        for value in read:
            print(f"transistor_split_mv = {value:.3f}")
    for value in errors:
        print(f"split_error_pct = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SearchError as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
