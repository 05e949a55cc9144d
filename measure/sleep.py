import sys

from . import cli
from .waveform import mean, read_wrdata

COLUMNS = ("idd",)


def figures(data):
    time = data["time"]
    return {"idd_na": 1e9 * mean(time, data["idd"], (time[0] + time[-1]) / 2, time[-1])}


def main(argv=None):
    arguments = cli.parser("sleep", "Supply current with enable low, over the last half of the run.")
    args = arguments.parse_args(argv)
    return cli.run(lambda: figures(read_wrdata(cli.input_path(args.file, "sleep"), COLUMNS)))


if __name__ == "__main__":
    sys.exit(main())
