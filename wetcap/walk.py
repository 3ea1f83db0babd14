import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from . import kit, sarlogic

NETLIST = "build/netlist/sarlogic.v"

# self-clock at ss_cold, the slowest corner, with its first edge as selfclk predicts it there. It stops low as soon
# as en falls, as selfclk's output gate holds it.
PERIOD_NS = 11.6
FIRST_EDGE_NS = 4.6
WINDOW_PERIODS = 12

# the comparator pulls q low just after the strobe and gives its decision later in the phase. A strobe that comes
# sooner than a quarter period after the switch banks' drive moved reads an unsettled residue and decides x.
CLEAR_NS = 0.1
DECIDE_NS = 2.0
SETTLE_NS = PERIOD_NS / 4

# sample at 5 MHz, each conversion in a period of its own. Early edges come at a share of the latency of a plain
# conversion of the same code and just before its end, which puts them in either clk phase of this register.
SAMPLE_NS = 200.0
DUTIES = (0.2, 0.8)
EARLY_SHARE = 0.55
LATE_MARGIN_NS = 3.0
EARLY_GAP_NS = 5.0
EARLY_WIDTH_NS = 5.0
LATENCY_TOLERANCE_NS = 0.05

# each start state converts a code of its own and then its complement, so every bit is decided both ways, and the
# odd step passes every code once in 1024 states
FIRST_CODE = 693
CODE_STEP = 613

MAX_CONTROL = 16
TIMEOUT_S = 300
STATEFUL = re.compile(r"sg13g2_(s?df|dl|lgcp|slgcp|sighold)")
FIGURES = ("states_walked", "load_errors", "early_missed", "startup_late", "startup_hang", "startup_wrong_code",
           "startup_ns", "d_hold_changes", "duty_code_differences", "early_edges_taken", "tracking_errors")


class WalkError(Exception):
    pass


def flops(members):
    """Control and code flip-flops of a register; a code flip-flop is one that takes the comparator's q or qb."""
    control, code = [], []
    for member in members:
        if member.cell in sarlogic.SEQUENTIAL:
            (code if member.nets.get("D") in ("q", "qb") else control).append(member)
        elif STATEFUL.match(member.cell):
            raise WalkError(f"{member.name}: the walk cannot set the state of {member.cell}")
    if not control:
        raise WalkError("the register has no control flip-flops")
    if len(control) > MAX_CONTROL:
        raise WalkError(f"{len(control)} control flip-flops, past the {MAX_CONTROL} that a walk covers")
    data = {member.nets.get("D") for member in control + code}
    clocks = {member.nets.get("CLK") for member in control + code}
    for net in data | clocks:
        if not net:
            raise WalkError("a flip-flop has an open clock or data pin")
    if data & clocks:
        raise WalkError(f"{', '.join(sorted(data & clocks))} both clock and feed flip-flops, so the walk cannot "
                        "set their state")
    return control, code


def connections():
    ports = [f".{port}({port})" for port in ("sample", "clk", "q", "qb", "en", "trk", "conv", "eoc")]
    ports += [f".d{bit}(d[{bit}])" for bit in range(sarlogic.BITS)]
    ports += [f".{side}{k}({side}[{k}])" for side in ("hi", "lo") for k in range(sarlogic.BRANCHES)]
    return ", ".join(ports)


def reference(net):
    """The bench's own reg for an input port, the register's net otherwise."""
    return net if net in sarlogic.INPUTS else f"dut.{net}"


def loader(control, code):
    """Clocks a one into every flip-flop through its own nets with the reset held off inside the kit's model, then
    resets inside the model those that start at zero. The kit's models hold the state in a primitive whose clock
    and data are the cell's pins, so a flip-flop can only be set through the nets that it shares."""
    values = [(member.name, f"control[{index}]") for index, member in enumerate(control)]
    values += [(member.name, "code_ones") for member in code]
    data = sorted({reference(member.nets["D"]) for member in control + code})
    clocks = sorted({reference(member.nets["CLK"]) for member in control + code})
    lines = ["  task load;", "    begin"]
    lines += [f"      force dut.{name}.int_fwire_r = 1'b0;" for name, _ in values]
    lines += [f"      force {net} = 1'b1;" for net in data]
    lines += [f"      force {net} = 1'b0;" for net in clocks]
    lines.append("      #0.01;")
    lines += [f"      force {net} = 1'b1;" for net in clocks]
    lines.append("      #0.01;")
    lines += [f"      force dut.{name}.int_fwire_r = !{value};" for name, value in values]
    lines.append("      #0.01;")
    lines += [f"      if (dut.{name}.int_fwire_IQ !== {value}) load_errors = load_errors + 1;"
              for name, value in values]
    lines += [f"      release {net};" for net in clocks + data]
    lines += [f"      release dut.{name}.int_fwire_r;" for name, _ in values]

    # a released reg keeps its forced value, so the bench's inputs are set again
    lines += ["      sample = 1'b0;", "      clk = 1'b0;", "      q = 1'b0;", "      qb = 1'b1;"]
    lines += ["    end", "  endtask"]
    return "\n".join(lines)


def bench(control, code):
    half = PERIOD_NS / 2
    nominal = FIRST_EDGE_NS + (sarlogic.STAGES - 0.5) * PERIOD_NS
    return f"""`timescale 1ns/10ps
module walk_bench;
  localparam integer CONTROL = {len(control)};
  reg sample = 1'b0, clk = 1'b0, q = 1'b0, qb = 1'b1;
  wire en, trk, conv, eoc;
  wire [{sarlogic.BITS - 1}:0] d;
  wire [{sarlogic.BRANCHES - 1}:0] hi, lo;
  sarlogic dut ({connections()});

  reg [CONTROL - 1:0] control;
  reg code_ones;
  integer load_errors = 0;
{loader(control, code)}

  // self-clock
  reg armed = 1'b0;
  always begin : oscillator
    clk = 1'b0;
    wait (armed && en === 1'b1);
    #({FIRST_EDGE_NS});
    forever begin
      clk = 1'b1;
      #({half});
      clk = 1'b0;
      #({half});
    end
  end
  always @(en) disable oscillator;

  // comparator against the switch banks' steps, read at each strobe
  reg [9:0] target;
  reg unknown;
  integer residue, k;
  realtime moved_at = -1.0;
  always @(hi, lo, conv) moved_at = $realtime;
  always @(posedge clk) begin
    q <= #({CLEAR_NS}) 1'b0;
    qb <= #({CLEAR_NS}) 1'b1;
    residue = 2 * target - 1023;
    unknown = $realtime - moved_at < {SETTLE_NS};
    if (conv !== 1'b0) begin
      if (conv !== 1'b1) unknown = 1'b1;
      for (k = 0; k < {sarlogic.BRANCHES}; k = k + 1) begin
        if ((hi[k] !== 1'b0 && hi[k] !== 1'b1) || (lo[k] !== 1'b0 && lo[k] !== 1'b1)) unknown = 1'b1;
        else if (hi[k] && !lo[k]) residue = residue + (2 << k);
        else if (lo[k] && !hi[k]) residue = residue - (2 << k);
      end
    end
    q <= #({DECIDE_NS}) unknown ? 1'bx : residue > 0;
    qb <= #({DECIDE_NS}) unknown ? 1'bx : residue <= 0;
  end

  // monitors
  integer edges = 0, d_changes = 0, tracking_errors = 0;
  wire ready = eoc === 1'b1 && en === 1'b0;
  realtime ready_at = -1.0, changed_at = -1.0, ended_at = 0.0;
  reg converting = 1'b0, holding = 1'b0, ended = 1'b0;
  reg [9:0] result;
  always @(posedge clk) edges = edges + 1;
  always @(posedge ready) ready_at = $realtime;
  always @(d) begin
    changed_at = $realtime;
    if (holding) d_changes = d_changes + 1;
  end
  always @(posedge ready) if (converting && !ended) begin
    ended = 1'b1;
    ended_at = $realtime;
    result = d;
    if (changed_at == $realtime) d_changes = d_changes + 1;
    holding = 1'b1;
  end
  // no strobe while tracking, tracking only once the bottom plates are back at vcm and eoc is up
  always @(posedge clk) if (converting && trk !== 1'b0) tracking_errors = tracking_errors + 1;
  always @(posedge trk) if (converting && (conv !== 1'b0 || eoc !== 1'b1)) tracking_errors = tracking_errors + 1;

  // one conversion in one sample period, with an early edge when early is above zero
  reg finished;
  reg [9:0] value;
  realtime latency, edge_at;
  task convert(input [9:0] code, input real high, input real early);
    begin
      target = code;
      holding = 1'b0;
      ended = 1'b0;
      converting = 1'b1;
      edge_at = $realtime;
      sample = 1'b1;
      #(high) sample = 1'b0;
      if (early > 0.0) begin
        #(early - high) sample = 1'b1;
        #({EARLY_WIDTH_NS}) sample = 1'b0;
      end
      #(edge_at + {SAMPLE_NS} - $realtime);
      if (trk !== 1'b1 || conv !== 1'b0) tracking_errors = tracking_errors + 1;
      converting = 1'b0;
      finished = ended;
      value = result;
      latency = ended_at - edge_at;
    end
  endtask

  integer start, stop, index;
  reg [9:0] first, second;
  integer late = 0, hang = 0, wrong = 0, duty = 0, early_taken = 0, early_missed = 0;
  realtime slowest = 0.0, started, reference, early_at;
  reg finished_first, finished_plain;
  reg [9:0] code_first, code_plain;

  // an early edge is taken when the conversion it falls into ends otherwise than the plain one
  function taken(input done, input [9:0] got, input real took);
    if (finished_plain)
      taken = !done || got !== code_plain || took - reference > {LATENCY_TOLERANCE_NS}
              || reference - took > {LATENCY_TOLERANCE_NS};
    else
      taken = !done || got !== second;
  endfunction

  task early(input real share, input real margin);
    begin
      early_at = share * reference - margin;
      if (early_at < {DUTIES[0] * SAMPLE_NS + EARLY_GAP_NS}) early_at = {DUTIES[0] * SAMPLE_NS + EARLY_GAP_NS};
      if (early_at < reference) begin
        convert(second, {DUTIES[0] * SAMPLE_NS}, early_at);
        if (taken(finished, value, latency)) early_taken = early_taken + 1;
      end
      else early_missed = early_missed + 1;
    end
  endtask

  initial begin
    if (!$value$plusargs("first=%d", start) || !$value$plusargs("last=%d", stop)) begin
      $display("walk error no range");
      $finish;
    end
    for (index = start; index < stop; index = index + 1) begin
      armed = 1'b0;
      disable oscillator;
      holding = 1'b0;
      converting = 1'b0;
      sample = 1'b0;
      #1;
      control = index % (1 << CONTROL);
      code_ones = index >> CONTROL;
      first = ({FIRST_CODE} + {CODE_STEP} * index) % 1024;
      second = ~first;
      target = first;
      load;
      edges = 0;
      started = $realtime;
      armed = 1'b1;
      #({WINDOW_PERIODS * PERIOD_NS});
      if (!ready) begin
        late = late + 1;
        if (edges == 0) hang = hang + 1;
      end
      else if (ready_at - started > slowest) slowest = ready_at - started;

      convert(first, {DUTIES[0] * SAMPLE_NS}, 0.0);
      finished_first = finished;
      code_first = value;
      if (!finished || value !== first) wrong = wrong + 1;
      convert(first, {DUTIES[1] * SAMPLE_NS}, 0.0);
      if (!finished_first || !finished || code_first !== value) duty = duty + 1;

      convert(second, {DUTIES[0] * SAMPLE_NS}, 0.0);
      finished_plain = finished;
      code_plain = value;
      reference = finished ? latency : {nominal};
      early({EARLY_SHARE}, 0.0);
      early(1.0, {LATE_MARGIN_NS});
      holding = 1'b0;
    end
    $display("walk states_walked %0d", stop - start);
    $display("walk load_errors %0d", load_errors);
    $display("walk early_missed %0d", early_missed);
    $display("walk startup_late %0d", late);
    $display("walk startup_hang %0d", hang);
    $display("walk startup_wrong_code %0d", wrong);
    $display("walk startup_ns %0.2f", slowest);
    $display("walk d_hold_changes %0d", d_changes);
    $display("walk duty_code_differences %0d", duty);
    $display("walk early_edges_taken %0d", early_taken);
    $display("walk tracking_errors %0d", tracking_errors);
    $display("walk done %0d %0d", start, stop);
    $finish;
  end
endmodule
"""


# runs

def sources(kit_name="ihp-sg13g2"):
    folder = sarlogic.library(kit_name) / "verilog"
    found = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    missing = [str(path) for path in found if not path.is_file()]
    if missing:
        raise WalkError(f"the kit's Verilog models are missing: {', '.join(missing)}")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise WalkError(f"{name} is not on PATH")
    return path


def register(netlist, kit_name="ihp-sg13g2"):
    """Instances of the register from its Verilog, or from a SPICE netlist of the kit's cell subcircuits."""
    if Path(netlist).suffix in (".v", ".sv"):
        return sarlogic.read_verilog(netlist)
    return sarlogic.read_spice(netlist, sarlogic.spice_pins(kit_name))


def compile_bench(netlist, folder, kit_name="ihp-sg13g2"):
    members = register(netlist, kit_name)
    control, code = flops(members)
    folder = Path(folder)
    (folder / "walk_bench.v").write_text(bench(control, code))
    (folder / "register.v").write_text(sarlogic.verilog(members))
    command = [tool("iverilog"), "-g2012", "-s", "walk_bench", "-o", str(folder / "walk.vvp"),
               str(folder / "walk_bench.v"), str(folder / "register.v"), *map(str, sources(kit_name))]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise WalkError(f"iverilog did not finish within {TIMEOUT_S} s") from None
    if result.returncode != 0 or not (folder / "walk.vvp").is_file():
        # the kit's models draw 'sorry' notes about their timing paths on every compile, which leave the logic alone
        notes = [line for line in result.stderr.splitlines() if "sorry: ifnone" not in line]
        raise WalkError(f"iverilog failed: {' '.join(notes)[-600:]}")
    return control, code


def ranges(total, jobs):
    step = -(-total // jobs)
    return [(start, min(start + step, total)) for start in range(0, total, step)]


def parse(output, first, last):
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "walk" and words[1] in FIGURES:
            found[words[1]] = float(words[2])
    done = f"walk done {first} {last}"
    if done not in output or set(found) != set(FIGURES):
        raise WalkError(f"the walk of states {first} to {last} did not finish: {output.strip()[-400:]}")
    if found["states_walked"] != last - first:
        raise WalkError(f"the walk of states {first} to {last} covered {found['states_walked']:g}")
    if found["load_errors"]:
        raise WalkError(f"{found['load_errors']:g} flip-flop states could not be set in the walk of states {first} "
                        f"to {last}")
    if found["early_missed"]:
        raise WalkError(f"{found['early_missed']:g} early edges found no room between the end of the sample pulse and "
                        f"eoc in the walk of states {first} to {last}")
    return found


def simulate(folder, total, jobs=2):
    runs = []
    for first, last in ranges(total, jobs):
        command = [tool("vvp"), "-n", str(Path(folder) / "walk.vvp"), f"+first={first}", f"+last={last}"]
        runs.append((first, last, subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE,
                                                   stderr=subprocess.STDOUT, text=True)))
    results = []
    try:
        for first, last, run in runs:
            try:
                output, _ = run.communicate(timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                raise WalkError(f"the walk of states {first} to {last} did not finish within {TIMEOUT_S} s") from None
            if run.returncode != 0:
                raise WalkError(f"vvp failed on states {first} to {last}: {output.strip()[-400:]}")
            results.append(parse(output, first, last))
    finally:
        for _, _, run in runs:
            if run.poll() is None:
                run.kill()
                run.wait()
    return results


def figures(results, control, code):
    total = {name: sum(result[name] for result in results) for name in FIGURES}
    total["startup_ns"] = max(result["startup_ns"] for result in results)
    found = {"states_walked": total["states_walked"], "control_flops": len(control), "code_flops": len(code)}
    found["startup_fail"] = total["startup_late"] + total["startup_wrong_code"]
    for name in ("startup_late", "startup_hang", "startup_wrong_code", "startup_ns"):
        found[name] = total[name]
    for name in ("d_hold_changes", "duty_code_differences", "early_edges_taken"):
        found[name] = total[name]
    found["hold_fail"] = found["d_hold_changes"] + found["duty_code_differences"] + found["early_edges_taken"]
    found["tracking_errors"] = total["tracking_errors"]
    return found


def walk(netlist=NETLIST, folder=None, jobs=2, kit_name="ihp-sg13g2"):
    if not Path(netlist).is_file():
        raise WalkError(f"{netlist}: no such file")
    with tempfile.TemporaryDirectory(prefix="wetcap-walk-") as scratch:
        folder = Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        control, code = compile_bench(netlist, folder, kit_name)
        results = simulate(folder, 2 ** (len(control) + 1), jobs)
    return figures(results, control, code)


def main(argv=None, environ=os.environ):
    parser = argparse.ArgumentParser(prog="python -m wetcap.walk",
                                     description="Logic-level walk of every start state of the SAR register.")
    parser.add_argument("--netlist", help="the register as structural Verilog (.v) or as SPICE of the kit's cells "
                                          f"(default $SIGNOFF_NETLIST, else {NETLIST})")
    parser.add_argument("--jobs", type=int, choices=(1, 2),
                        help="simulations at once (default 2, or 1 under signoff, which runs the corners side by side)")
    arguments = parser.parse_args(argv)
    netlist = arguments.netlist or environ.get("SIGNOFF_NETLIST") or NETLIST
    jobs = arguments.jobs or (1 if "SIGNOFF_DIR" in environ else 2)
    start = time.monotonic()
    try:
        found = walk(netlist, environ.get("SIGNOFF_DIR"), jobs)
    except (WalkError, sarlogic.SarlogicError, kit.KitError, OSError) as error:
        print(f"walk: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}")
    print(f"walk: {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
