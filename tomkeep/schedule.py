"""Cycle timing and access sequences shared by the bench generator and the posts."""
from dataclasses import dataclass

PERIOD = 10e-9
FIRST_RISE = 5e-9
EDGE = 100e-12            # bench input and clock edges
# The host launches its inputs on the rising edge, as the kit's fastest
# flip-flop would, and holds them until the next one. The array's latches
# sample them as PCHB rises after the falling edge.
INPUT_DELAY = 0.13e-9
# RST_N rises INPUT_DELAY after this edge. The benches start with the clock
# high, so edge 0 is the start of the first high half, and the first real
# rising edge, edge 1, is the synchroniser's first.
RESET_RELEASE_CYCLE = 0

# FIRST ACCESS
# The synchroniser releases the search at edge 3. A search whose first trial
# holds commits at edge 5, and one that flips at every trial commits code 7 at
# edge 12; each start below leaves one cycle spare. With REP_WL at ground the
# replica never flips at 16 rows, so those benches start after the short
# search, and a longer one leaves READY low at their first access, which their
# posts count as an error. column_code7 waits for the longest search.
FIRST_ACCESS_CYCLE = 7
FIRST_ACCESS_LONG_SEARCH = 14

CHECKERBOARD = 0x5555
WORD_MASK = 0xFFFF


def rise(cycle):
    return FIRST_RISE + cycle * PERIOD


def fall(cycle):
    return rise(cycle) + PERIOD / 2


@dataclass(frozen=True)
class Access:
    cycle: int   # the rising edge that launches it; the array acts in the low half after
    write: bool
    address: int
    data: int = 0


def _sequence(operations, first=FIRST_ACCESS_CYCLE):
    return [Access(first + i, write, address, data)
            for i, (write, address, data) in enumerate(operations)]


def row_word(address, inverse):
    word = CHECKERBOARD if address % 2 == 0 else CHECKERBOARD ^ WORD_MASK
    return word ^ WORD_MASK if inverse else word


def macro_pattern():
    """Checkerboard, then its inverse, over all rows.

    Writes run up the rows back to back, so that consecutive writes carry
    opposite data, and reads run down from the row written last, so that
    each pass starts with a read of the row just written.
    """
    operations = []
    for inverse in (False, True):
        operations += [(True, row, row_word(row, inverse)) for row in range(16)]
        operations += [(False, row, row_word(row, inverse)) for row in reversed(range(16))]
    return _sequence(operations)


POWER_READ_ROW = 5
POWER_WRITE_ROW = 10
POWER_PAIRS = 10


def macro_power():
    """Reads of an all-ones row, which discharges every read bitline, between
    writes of alternating all-zeros and all-ones words to another row."""
    operations = [(True, POWER_READ_ROW, WORD_MASK)]
    for pair in range(POWER_PAIRS):
        operations.append((True, POWER_WRITE_ROW, WORD_MASK if pair % 2 else 0))
        operations.append((False, POWER_READ_ROW, 0))
    return _sequence(operations)


def power_window():
    """Whole cycles over which idd is averaged: from the first write of the
    alternating stream to the end of the last read."""
    accesses = macro_power()
    return rise(accesses[1].cycle), rise(accesses[-1].cycle + 1)


COLUMN_ROW = 15
COLUMN_INITIAL = {COLUMN_ROW: 0b10}   # set by .ic in the deck


def column_read(first=FIRST_ACCESS_CYCLE):
    """Row 15 of two columns read twice, rewritten with the opposite values,
    read twice, and rewritten and read twice again.

    Column 0 starts at 0 with ones in the other fifteen cells, and column 1
    at 1 with zeros in the others, so each worst case is read after the
    opposite value and twice in a row.
    """
    operations = []
    for data in (0b10, 0b01, 0b10):
        if operations:
            operations.append((True, COLUMN_ROW, data))
        operations += [(False, COLUMN_ROW, 0), (False, COLUMN_ROW, 0)]
    return _sequence(operations, first)


READ_ORDER_READS = 4
READ_ORDER_CODE7_FROM = 2      # reads from this one on are at code 7
READ_ORDER_FIRST_FALL = 2e-9   # no controller to wait for, and the operating point precharges


def read_order_windows():
    """Low halves of the read_order reads, from the falling edge to the next rising edge."""
    return [(READ_ORDER_FIRST_FALL + read * PERIOD, READ_ORDER_FIRST_FALL + read * PERIOD + PERIOD / 2)
            for read in range(READ_ORDER_READS)]


def expected_reads(accesses, initial=None):
    """Pair each read with the word that the array should return (None where
    the row was never written)."""
    memory = dict(initial or {})
    reads = []
    for access in accesses:
        if access.write:
            memory[access.address] = access.data
        else:
            reads.append((access, memory.get(access.address)))
    return reads


def last_cycle(accesses):
    return accesses[-1].cycle + 1
