"""SystemVerilog build and run helper."""

import argparse
import hashlib
import os
import shutil
import subprocess
import sys
import time

SIMULATORS = ("verilator", "icarus")


class BuildError(RuntimeError):
    """A compile or a simulation that did not finish cleanly."""


# Verilator's makefile compiles the generated code at -Os. At -O1, with -O2 for its small runtime library, the
# logic bench took 191 and 227 CPU s against 233 and 284 at -Os, and the model bench's build and scenarios 71 and
# 78 against 84 and 86, with the same output (Verilator optimisation, in the design notes). -O2 throughout
# compiled for longer than it saved.
COMPILER_OPTIMISATION = ["-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_GLOBAL=-O2"]


# commands

def build_command(top, sources, build_dir, simulator="verilator", defines=None, includes=None, jobs=1,
                  timing=True, extra=None):
    """Compiler command line and the path of the binary it makes."""
    defines = defines or {}
    includes = includes or []
    extra = list(extra or [])
    if simulator == "verilator":
        binary = os.path.join(build_dir, top)
        command = ["verilator", "--binary", "-j", str(jobs), "--top-module", top, "--Mdir", build_dir, "-o", top,
                   "--timescale", "1ps/1fs", "-Wno-fatal", "-Wno-DECLFILENAME", "-Wno-UNUSEDSIGNAL",
                   "-Wno-UNUSEDPARAM"] + COMPILER_OPTIMISATION
        if timing:
            command.append("--timing")
        command += [f"-D{name}={value}" for name, value in defines.items()]
        command += [f"-I{path}" for path in includes]
    elif simulator == "icarus":
        binary = os.path.join(build_dir, f"{top}.vvp")
        command = ["iverilog", "-g2012", "-s", top, "-o", binary]
        command += [f"-D{name}={value}" for name, value in defines.items()]
        command += [f"-I{path}" for path in includes]
    else:
        raise BuildError(f"unknown simulator {simulator!r}, expected one of {', '.join(SIMULATORS)}")
    return command + extra + list(sources), binary


def run_command(binary, plusargs=None):
    """Command line that runs a built binary with its plusargs."""
    plusargs = [f"+{item}" if not item.startswith("+") else item for item in (plusargs or [])]
    if binary.endswith(".vvp"):
        return ["vvp", "-n", binary] + plusargs
    return [binary] + plusargs


# build

def build(top, sources, build_dir, simulator="verilator", defines=None, includes=None, jobs=1, timing=True,
          extra=None, log=print):
    """Compile a top with its sources in build_dir and return the binary's path.

    The binary is rebuilt only when a source is newer than it, so a bench can call this before every run.
    """
    sources = [os.path.abspath(path) for path in sources]
    missing = [path for path in sources if not os.path.isfile(path)]
    if missing:
        raise BuildError(f"missing source {', '.join(missing)}")
    os.makedirs(build_dir, exist_ok=True)
    command, binary = build_command(top, sources, os.path.abspath(build_dir), simulator, defines, includes,
                                    jobs, timing, extra)
    stamp = os.path.join(build_dir, f"{top}.{simulator}.command")
    text = " ".join(command)
    if os.path.isfile(binary) and os.path.isfile(stamp):
        with open(stamp) as handle:
            same = handle.read() == text
        newest = max(os.path.getmtime(path) for path in sources)
        if same and os.path.getmtime(binary) > newest:
            log(f"{top}: {simulator} binary is up to date")
            return binary

    # compile
    log(f"{top}: compiling {len(sources)} sources with {simulator}")
    start = time.time()
    result = subprocess.run(command, cwd=build_dir, capture_output=True, text=True)
    with open(os.path.join(build_dir, f"{top}.{simulator}.log"), "w") as handle:
        handle.write(text + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BuildError(f"{simulator} failed on {top} (exit {result.returncode}):\n"
                         f"{result.stdout[-4000:]}{result.stderr[-4000:]}")
    with open(stamp, "w") as handle:
        handle.write(text)
    log(f"{top}: built {binary} in {time.time() - start:.1f} s")
    return binary


# build once for a sign-off run

VERSION_COMMANDS = {"verilator": ["verilator", "--version"], "icarus": ["iverilog", "-V"]}


def tool_version(simulator):
    """First line that the simulator prints for its version."""
    try:
        result = subprocess.run(VERSION_COMMANDS[simulator], capture_output=True, text=True)
    except KeyError:
        raise BuildError(f"unknown simulator {simulator!r}, expected one of {', '.join(SIMULATORS)}") from None
    except OSError as error:
        raise BuildError(f"{simulator} does not run: {error}") from error
    lines = (result.stdout + result.stderr).strip().splitlines()
    if result.returncode != 0 or not lines:
        raise BuildError(f"{' '.join(VERSION_COMMANDS[simulator])} exited with {result.returncode}")
    return lines[0]


def build_key(top, sources, simulator="verilator", defines=None, timing=True, version=None):
    """Digest of the compile command, the tool's version and the sources' names and contents.

    Folders are left out, so a copy of the project with the same sources gives the same key.
    """
    names = [os.path.basename(path) for path in sources]
    command, _ = build_command(top, names, "build", simulator, defines, timing=timing)
    digest = hashlib.sha256("\0".join(command).encode())
    digest.update(f"\0{version if version is not None else tool_version(simulator)}\0".encode())
    for name, path in zip(names, sources):
        try:
            with open(path, "rb") as handle:
                data = handle.read()
        except OSError as error:
            raise BuildError(f"missing source {path}") from error
        digest.update(f"{name}\0{len(data)}\0".encode())
        digest.update(data)
    return digest.hexdigest()[:16]


KEY_FILE = "key"


def built(top, sources, folder, simulator="verilator", defines=None, timing=True):
    """Binary of these sources in folder/<key>/ that build_once made, or None; and the key."""
    key = build_key(top, sources, simulator, defines, timing)
    _, binary = build_command(top, [], os.path.join(os.path.abspath(folder), key), simulator)
    stamp = os.path.join(os.path.dirname(binary), KEY_FILE)
    if not (os.path.isfile(binary) and os.access(binary, os.X_OK) and os.path.isfile(stamp)):
        return None, key
    with open(stamp) as handle:
        return (binary if handle.read().strip() == key else None), key


def build_once(top, sources, folder, simulator="verilator", defines=None, timing=True, log=print):
    """Build into folder/<key>/ unless that binary is there, keeping only the binary and its key."""
    binary, key = built(top, sources, folder, simulator, defines, timing)
    if binary:
        log(f"{top}: {binary} is up to date")
        return binary
    target = os.path.join(os.path.abspath(folder), key)
    shutil.rmtree(target, ignore_errors=True)
    made = build(top, sources, os.path.join(target, "objects"), simulator, defines, timing=timing, log=log)

    # Keep the binary alone, because a fault's copy of the project takes every file of build/.
    binary = os.path.join(target, os.path.basename(made))
    shutil.copy2(made, binary)
    shutil.rmtree(os.path.join(target, "objects"))
    with open(os.path.join(target, KEY_FILE), "w") as handle:
        handle.write(key + "\n")
    log(f"{top}: {binary} built for key {key}")
    return binary


# run

def run(binary, plusargs=None, cwd=None, timeout=600, log=print):
    """Run a binary and return its standard output.

    A non-zero exit, a $fatal, an $error line or a time-out raises BuildError.
    """
    command = run_command(binary, plusargs)
    log(f"running {' '.join(command)}")
    start = time.time()
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"{binary} did not finish within {timeout} s") from error
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise BuildError(f"{binary} exited with {result.returncode}:\n{output[-4000:]}")
    failed = [line for line in output.splitlines() if line.startswith(("%Error", "%Fatal", "ERROR", "FATAL"))]
    if failed:
        raise BuildError(f"{binary} reported errors:\n" + "\n".join(failed[:20]))
    log(f"finished in {time.time() - start:.1f} s")
    return output


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compile a SystemVerilog top and optionally run it.")
    parser.add_argument("top")
    parser.add_argument("sources", nargs="+")
    parser.add_argument("--build", required=True, help="build folder")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator")
    parser.add_argument("--define", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--no-timing", action="store_true")
    parser.add_argument("--run", action="append", default=None, metavar="PLUSARG",
                        help="run the binary afterwards with this plusarg (repeat for more)")
    args = parser.parse_args(argv)
    defines = dict(item.split("=", 1) if "=" in item else (item, "1") for item in args.define)
    try:
        binary = build(args.top, args.sources, args.build, args.simulator, defines, timing=not args.no_timing)
        if args.run is not None:
            sys.stdout.write(run(binary, [item for item in args.run if item]))
    except BuildError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(binary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
