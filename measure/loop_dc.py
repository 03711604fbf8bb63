from . import bitstream, wrdata
from .figures import emit, main, record_path


def compute(args):
    columns = wrdata.read(record_path(args.record))
    levels = wrdata.column(columns, "bsn")
    bits = bitstream.to_bits(levels, 0.5)
    mean = bitstream.sinc2_mean(bits, args.settle, args.length)
    emit("bs_mean", mean)
    emit("error_pct_fs", bitstream.error_pct_fs(mean, args.target))


def parse(parser):
    parser.add_argument("--record", default="bits.txt")
    parser.add_argument("--target", type=float, default=0.4)
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--length", type=int, default=256)


if __name__ == "__main__":
    main(parse, compute)
