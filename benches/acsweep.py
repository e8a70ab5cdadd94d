import concurrent.futures as cf
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import slots  # noqa: E402
import tran  # noqa: E402

ROOT = os.getcwd()
WORKERS = int(os.environ.get("ACSWEEP_WORKERS", "4"))
REFERENCE = 0        # opens and closes every chunk, to show that all share one sample
BAND = 0.01          # fine sweep, either side of the coarse crossing
FINE_POINTS = 201    # 1e-4 of f0 apart, so the linear reading errs by under 1e-8
AGREE = 0.002        # coarse against fine reading, ten times the coarse one's error
REPORTED_STEPS = 5


def plate_nets(text):
    """The arms' switched plates in a netlist: the far plate of every MIM on X, less the fixed
    parts' (A, VSS)."""
    nets, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "wien_arms"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and len(words) > 3 and words[3] == "cap_cmim" and "X" in words[1:3]:
            net = words[2] if words[1] == "X" else words[1]
            if net not in ("A", "VSS", "X") and net not in nets:
                nets.append(net)
    if not nets:
        raise measure.MeasureError("no switched plate in wien_arms")
    return nets


def circuit(text):
    """The ota bench's circuit for a command bench: its lines up to .control, less its title,
    options and the cells' includes, which the netlist brings, with the comparator held
    disabled. Its hysteresis lets the operating point settle in either state, and its input
    pair loads SINE by some 13 fF more in one of them; disabled, it loads SINE the same at
    every code."""
    if ".control" not in text:
        raise measure.MeasureError("the ota bench has no .control section")
    lines, comparators = [], 0
    for line in text.split(".control")[0].splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() == ".option":
            continue
        if words and words[0].lower() == ".include" and "$ROOT/spice/" in line:
            continue
        if words and words[0] == "Xcomp":
            if len(words) < 4 or words[3] != "en":
                raise measure.MeasureError(f"unexpected comparator line: {line!r}")
            words[3] = "0"
            line = " ".join(words)
            comparators += 1
        lines.append(line.replace("$PDK_ROOT", tran.env("PDK_ROOT")).replace("$ROOT", ROOT))
    if comparators != 1:
        raise measure.MeasureError(f"{comparators} comparators in the ota bench, expected 1")
    return "\n".join(lines) + "\n"


def deck(codes, header, netlist):
    """The ota bench's loop, cut at the OTA's INP, run at every code in turn. Each code gets
    a coarse sweep, then a linear one over BAND around the crossing, read between its two
    points by hand because meas rounds its result to seven digits."""
    runs = " ".join(str(c) for c in codes)
    with open(netlist) as f:
        plates = plate_nets(f.read())
    with open(os.path.join(ROOT, "benches", "ota.spice")) as f:
        loop = circuit(f.read())
    # An off plate floats behind its switch and only leakage sets its operating point, which
    # the solver then fails to find. 10 Gohm to vcm stands in for the switch's channel
    # leakage: it gives one operating point, and at 1 MHz it is 60 times the reactance of a
    # plate's 1 fF to ground.
    leaks = "".join(f"Rleak{k} xarms.{net} vcm 10g\n" for k, net in enumerate(plates))
    return f"""* wien core loop gain at {len(codes)} codes, cut at the OTA's INP
.include {header}
.include {netlist}
{loop}{leaks}.control
set num_threads=1
set numdgt=12
compose codes values {runs}
let runs = length(codes)
let k = 0
while k < runs
  let code = codes[k]
  let i = 0
  while i < 8
    let b = floor(code / 2^i) - 2 * floor(code / 2^(i+1))
    alterparam b{{$&i}} = $&b
    let i = i + 1
  end
  reset
  ac dec 50 100k 10meg
  let lgph = cph((v(x) - v(vcm)) / (v(inp) - v(vcm)))
  meas ac f_coarse when lgph=0 fall=1
  let f_low = f_coarse * {1 - BAND}
  let f_high = f_coarse * {1 + BAND}
  set coarse = "$&f_coarse"
  ac lin {FINE_POINTS} $&f_low $&f_high
  let p = cph((v(x) - v(vcm)) / (v(inp) - v(vcm)))
  let f = real(frequency)
  let n = length(p)
  let positive = mean(p gt 0) * n
  let j = 0
  while j < n - 1 & p[j] > 0
    let j = j + 1
  end
  * one fall inside the band: every positive point ahead of every other
  if j > 0 & p[j] <= 0 & abs(positive - j) < 0.5
    let f0 = f[j-1] + (f[j] - f[j-1]) * p[j-1] / (p[j-1] - p[j])
    * each sweep solves its own operating point; the two must be the same circuit
    if abs(f0 / $coarse - 1) < {AGREE}
      let f0_run{{$&k}}_code{{$&code}} = f0
      print f0_run{{$&k}}_code{{$&code}}
    else
      echo "acsweep: the two sweeps disagree at code $&code (operating point not unique)"
    end
  else
    echo "acsweep: no single crossing in the fine band at code $&code (operating point not unique)"
  end
  destroy all
  let k = k + 1
end
.endc
.end
"""


def chunks(codes, workers):
    """The codes dealt over the workers in turn, each chunk opened and closed by REFERENCE."""
    if workers < 1:
        raise measure.MeasureError(f"no workers: {workers}")
    parts = [list(codes)[i::workers] for i in range(workers)]
    return [[REFERENCE] + [c for c in part if c != REFERENCE] + [REFERENCE]
            for part in parts if part]


def run_chunk(index, codes, outdir):
    header, netlist = tran.env("SIGNOFF_HEADER"), tran.env("SIGNOFF_NETLIST")
    d = os.path.join(outdir, f"chunk{index}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(deck(codes, header, netlist))
    with slots.slot():
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    log = p.stdout + p.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(log)
    if p.returncode != 0:
        raise measure.MeasureError(f"ngspice failed at chunk {index} (see {d}/run.log)")
    # "gmin stepping failed" is a warning on the way to a solution, so failed alone is no error
    bad = [x.strip() for x in log.splitlines()
           if any(word in x for word in ("Error", "error:", "failed!", "aborted", "acsweep:"))]
    if bad:
        raise measure.MeasureError(f"ngspice at chunk {index}: {bad[0]!r} and {len(bad) - 1} "
                                   f"more in {d}/run.log")
    return measure.parse_sweep(log, codes)


def sweep(outdir, workers=WORKERS):
    """f0 (Hz) at all 256 codes, the chunks workers at once, each in its own folder."""
    parts = chunks(range(256), workers)
    with cf.ThreadPoolExecutor(max_workers=workers) as ex:
        futs = [ex.submit(run_chunk, i, part, outdir) for i, part in enumerate(parts)]
        results = [fut.result() for fut in futs]
    return measure.merge_sweeps(results, REFERENCE)


def write_csv(path, f_hz, steps):
    with open(path, "w") as f:
        f.write("code,f0_mhz,step_pct\n")
        for c in range(256):
            step = f"{steps[c]:.6f}" if c in steps else ""
            f.write(f"{c},{f_hz[c] / 1e6:.9f},{step}\n")


def report(f_hz, steps):
    """The sweep's figure lines: both ends, the largest step, and the REPORTED_STEPS largest."""
    worst = measure.worst_steps(steps, REPORTED_STEPS)
    lines = [f"ac_f_top_mhz = {f_hz[0] / 1e6:.6f}",
             f"ac_f_bottom_mhz = {f_hz[255] / 1e6:.6f}",
             f"ac_step_pct = {abs(worst[0][1]):.4f}",
             f"ac_step_code = {worst[0][0]}"]
    lines += [f"ac_step_{c}_pct = {s:.4f}" for c, s in worst]
    return lines


def main():
    outdir = tran.env("SIGNOFF_DIR")
    f_hz = sweep(outdir)
    steps = measure.adjacent_steps(f_hz)
    write_csv(os.path.join(outdir, "acsweep.csv"), f_hz, steps)
    for line in report(f_hz, steps):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as e:
        print(f"acsweep: ERROR {e}", file=sys.stderr)
        sys.exit(1)
