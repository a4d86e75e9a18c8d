import argparse
import sys

from suwen.tables import store, sweep


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m suwen.tables", description="gm/ID tables of the kit")
    parser.add_argument("corners", nargs="*", default=list(sweep.CORNERS), help="corners (default: all)")
    parser.add_argument("--folder", default=str(store.FOLDER), help="table folder (default: build/tables)")
    parser.add_argument("--kit", default=store.KIT)
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: one a core)")
    args = parser.parse_args(argv)
    try:
        for path in store.ensure(args.corners, args.folder, args.kit, workers=args.workers):
            print(path)
    except (store.TableError, sweep.SweepError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
