# ----------------------------------------------------------------------------
# macro.py: the macro on its bench, for the command benches
# ----------------------------------------------------------------------------
"""The hurvo macro on its bench, for the command benches (sweep, startup, model).

A command bench runs once for each corner and sample: the sign-off gives it $SIGNOFF_HEADER (the
corner's models, temperature, seed and vdd) and $SIGNOFF_NETLIST (the leaf cells). Each point is
one ngspice deck in $SIGNOFF_DIR made of that header, the cells, the levels above and the bench
surroundings of benches/loads.spice, run on one thread; several points run at once.
"""
import concurrent.futures as cf
import contextlib
import fcntl
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CPUS = os.cpu_count() or 1
# Cores. The sign-off runs its bench jobs side by side, one core a job (signoff -j). A command bench's
# first ngspice runs in its own job's core; where `make test` shares out the machine's cores, each
# further ngspice of a command bench takes a core from the pool HURVO_CORE_POOL (a folder of token
# files, one a core, which every command bench of the run shares), so that no more ngspice run at
# once than there are cores. Without a pool (`signoff sim` while designing) a bench runs a quarter of
# the cores' worth of ngspice at once: 2 on 8 cores, 1 on 2. With three workers a bench and no pool,
# the CI run of 724a9ee ran about 21 ngspice at once on 8 cores.
POOL = os.environ.get("HURVO_CORE_POOL") or None
WORKERS = max(1, CPUS // 2) if POOL else max(1, CPUS // 4)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
"""

# The macro and its bench loads; {vdd} is the corner's supply (a .param of the header).
INCLUDES = """.include {header}
.include {netlist}
.include {root}/spice/wireloads.spice
.include {root}/spice/hurvo_div8.spice
.include {root}/spice/hurvo.spice
.include {root}/benches/loads.spice
"""

MACRO = """xdut VDD 0 IREF VTUNE BAND1 BAND0 LOP LON DET DETREF TEST_EN DIV8 hurvo
xld LOP LON DET DETREF VTUNE VTSRC VDDLO 0 hurvo_bench_loads
* the counter's clock pin (kit inverter) on DIV8
xck ckin DIV8 VDD 0 sg13g2_inv_1
"""

# The bench's pins around the macro, settled DC from t = 0 (the operating point starts the transient):
# supply, the LO stand-ins' own supply, IREF, the VTUNE source behind the loads' filter, the band bits
# and TEST_EN low through 1 kOhm (a tester's drive). The deck defines .param vt, b1, b0 (and vdd).
# IREF is sunk by the bench's reference output, a kit NMOS mirror (benches/loads.spice
# hurvo_bench_iref) fed from the ideal 50 uA iref, so that .noise sees a real device's noise there;
# the ammeter viref reads its current, and rref (1 Ohm, noiseless) joins it to the pin. The gain-off
# runs open rref and put the ideal iroff (0 A until then) on the pin, 10 nA as before: fed 10 nA, the
# mirror itself would give 13 nA at typical and slow but 75 nA at fast, where the kit's NMOS leaks
# at 105 C.
PINS = """vsup VDD 0 {vdd}
vlo VDDLO 0 {vdd}
iref 0 irin dc 50u
xiref irin irout 0 hurvo_bench_iref
viref irm irout dc 0
rref IREF irm 1 noisy=0
iroff IREF 0 dc 0
vts VTSRC 0 {vt}
vb1 b1s 0 {b1*vdd}
rb1 b1s BAND1 1k
vb0 b0s 0 {b0*vdd}
rb0 b0s BAND0 1k
rte TEST_EN 0 1k
"""

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def environment():
    """The sign-off's variables for this run, and the run folder with its .spiceinit."""
    env = dict(os.environ)
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not env.get(k):
            sys.exit(f"{Path(sys.argv[0]).name}: ${k} is not set (the sign-off runs this bench)")
    workdir = Path(env["SIGNOFF_DIR"])
    pdk = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (workdir / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    return env, workdir


def includes(env):
    return INCLUDES.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=ROOT)


def core_is_flat(env):
    """True where the sign-off gives the core as one flat (extracted) subcircuit: its inner nets are
    then named x1_n for the schematic's x1.n. False where hurvo_core still instantiates its leaves."""
    text = Path(env["SIGNOFF_NETLIST"]).read_text()
    m = re.search(r"^\.subckt\s+hurvo_core\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        return False        # no core in the netlist: a deck that brings its own, with its leaves
    return not re.search(r"^x\S*\s.*\bhurvo_var\s*$", m.group(1), re.M | re.I)


def core_net(env, path):
    """The bench's name for a net inside the core: 'xdut.xcore.' + path, with the leaf's dot as an
    underscore where the core is extracted (xvar.gp1 -> xvar_gp1)."""
    return "xdut.xcore." + (path.replace(".", "_") if core_is_flat(env) else path)


def band_bits(band):
    """(BAND1, BAND0) of a band code 0..3."""
    return (band >> 1) & 1, band & 1


class Cores:
    """The cores that this bench's ngspice runs take: its own job's core and, with a pool, one token
    of the pool for each further run at once. A token is a file held by an exclusive lock (flock) on
    an open descriptor, so it comes back when its holder closes it or ends, however it ends."""

    def __init__(self, pool):
        self.pool = Path(pool) if pool else None
        self.own = threading.Lock()

    def _token(self):
        for f in sorted(self.pool.glob("core_*")):
            fd = os.open(f, os.O_RDONLY)
            try:
                fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(fd)
                continue
            return fd
        return None

    @contextlib.contextmanager
    def core(self):
        """Hold a core for one ngspice run: the bench's own when free, else a pool token, waiting
        (in 0.2 s polls) until one comes free. Without a pool it holds nothing (WORKERS bounds it)."""
        if self.pool is None:
            yield
            return
        if not self.pool.is_dir():
            raise RuntimeError(f"core pool {self.pool} (HURVO_CORE_POOL) is not a folder")
        while True:
            if self.own.acquire(blocking=False):
                try:
                    yield
                finally:
                    self.own.release()
                return
            fd = self._token()
            if fd is not None:
                try:
                    yield
                finally:
                    os.close(fd)
                return
            time.sleep(0.2)


CORES = Cores(POOL)


def run_all(jobs, fn):
    """Run fn(*job) for every job, WORKERS at a time; returns {job: result}. The first failure
    cancels the jobs not yet started and is raised: a bench with a failed point gives no figure."""
    pool = cf.ThreadPoolExecutor(max_workers=WORKERS)
    res = {}
    try:
        futs = {pool.submit(fn, *job): job for job in jobs}
        for fut in cf.as_completed(futs):
            res[futs[fut]] = fut.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return res


def run_deck(workdir, name, deck, required, with_text=False):
    """Run one deck; return its 'name = value' lines as floats (and its output text, with_text).
    Any ngspice error, a missing or a non-finite required value fails (a check that cannot run is
    never a pass)."""
    (workdir / f"{name}.sp").write_text(deck)
    # No wall-clock limit: ngspice bounds its own work by counts (Newton iterations, gmin and source
    # steps, time points). A point whose operating point needs ngspice's transient fallback is
    # stopped the moment the fallback starts (gmin and source stepping found no DC state), so a
    # circuit without an operating point fails at once, whatever the machine's speed.
    with CORES.core(), open(workdir / f"{name}.err", "w+") as err:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=subprocess.PIPE,
                                stderr=err, text=True)
        lines, fallback = [], False
        for ln in proc.stdout:          # ngspice writes its notes on stdout
            lines.append(ln)
            if "Transient op started" in ln:
                fallback = True
                proc.kill()
                break
        proc.stdout.close()
        code = proc.wait()
        err.seek(0)
        errtext = err.read()
    (workdir / f"{name}.err").unlink()
    stdout = "".join(lines)
    text = stdout + errtext
    (workdir / f"{name}.log").write_text(text)
    if fallback:
        raise RuntimeError(f"{name}: no DC operating point (gmin and source stepping failed; stopped at "
                           f"ngspice's transient op fallback; see {name}.log)")
    if code != 0 or re.search(r"^\s*Error", text, re.M):
        raise RuntimeError(f"ngspice failed on {name} (see {name}.log)")
    vals = {}
    for ln in stdout.splitlines():
        m = LINE.match(ln)
        if m:
            vals[m.group(1)] = float(m.group(2))
    missing = [k for k in required if k not in vals or vals[k] != vals[k]]
    if missing:
        raise RuntimeError(f"{name}: no value for {', '.join(missing)} (see {name}.log)")
    return (vals, stdout) if with_text else vals
