"""Random workload of the macro through the sequencer"""

import random

from . import sequence

SEED = 20261224
DEPENDABLE_ACCESSES = 48


def requests(seed=SEED):
    """Random words everywhere, random accesses in dependable mode, exit, a read of every word,
    walking ones and zeros, and a second entry read back pair by pair."""
    draw = random.Random(seed)
    Request = sequence.Request
    listing = []

    # random words at every address, in random order, in normal mode
    addresses = list(range(32))
    draw.shuffle(addresses)
    listing += [Request(True, address, draw.randrange(sequence.WORD_MASK + 1)) for address in addresses]

    # random reads and writes in dependable mode
    listing.append(Request(mode=True))
    for _ in range(DEPENDABLE_ACCESSES):
        write = draw.random() < 0.5
        address = draw.randrange(32)
        data = draw.randrange(sequence.WORD_MASK + 1)
        listing.append(Request(write, address, data if write else 0))

    # exit, then read every word
    listing.append(Request(mode=False))
    listing += [Request(False, address) for address in range(32)]

    # walking ones, then walking zeros, each word read back at once
    for ones in (True, False):
        for bit in range(sequence.BITS):
            address = draw.randrange(32)
            data = 1 << bit if ones else sequence.WORD_MASK ^ 1 << bit
            listing += [Request(True, address, data), Request(False, address)]

    # second entry, each pair word read
    listing.append(Request(mode=True))
    listing += [Request(False, pair << 2 | column) for pair in range(sequence.PAIRS) for column in range(2)]
    return listing
