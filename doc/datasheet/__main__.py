# ------------------------------------------------------------
# __main__.py : command line of the datasheet generator
# ------------------------------------------------------------
import argparse
import os
from pathlib import Path

from doc.datasheet import DatasheetError
from doc.datasheet.run import write_stamp
from doc.datasheet.sheet import generate


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m doc.datasheet")
    parser.add_argument("--run", default=os.environ.get("DATASHEET_RUN", "build/signoff"),
                        help="signoff's build folder holding rx/ and qvco/")
    parser.add_argument("--records", default=None,
                        help="folder holding the crossings runs (default: the run folder)")
    parser.add_argument("--output", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/plots")
    parser.add_argument("--stamp", action="store_true",
                        help="only record the commit and time beside the run folder")
    args = parser.parse_args(argv)
    run = Path(args.run)
    if args.stamp:
        write_stamp(run)
        return
    records = args.records or os.environ.get("DATASHEET_RECORDS") or args.run
    try:
        generate(run, records, args.output, args.plots)
    except (DatasheetError, OSError, ValueError) as error:
        raise SystemExit(f"datasheet: {error}") from None
    print(f"datasheet: wrote {args.output}")


if __name__ == "__main__":
    main()
