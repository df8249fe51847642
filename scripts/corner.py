"""Bench corner"""

import os


class Corner:
    """The corner that signoff runs a command bench at, read from the bench's environment."""

    def __init__(self, bench):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = os.environ["SIGNOFF_DIR"]
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as error:
            raise SystemExit(f"{bench}: {error.args[0]} is not set; run the bench through signoff")
        except ValueError as error:
            raise SystemExit(f"{bench}: SIGNOFF_VDD is not a number ({error})")
        self.seed = os.environ.get("SIGNOFF_SEED", "none")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SystemExit(f"{bench}: {path} does not exist")
