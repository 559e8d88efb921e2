import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oroprim.model")
    parser.add_argument("study", choices=["cascade", "transfer", "step", "delay"])
    parser.add_argument("rest", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    if args.study == "cascade":
        from . import cascade as study
    elif args.study == "transfer":
        from . import transfer as study
    elif args.study == "step":
        from . import step as study
    else:
        from . import delay as study
    return study.main(args.rest)


if __name__ == "__main__":
    sys.exit(main())
