"""Word-level model of the FIFO retimer: enumeration of its counters, toggle flags, and its timing windows."""
from dataclasses import dataclass, field

DEPTH = 8
FRAME = 8
FILL_WORDS = 8
HOLD = 0.15
SETUP = 0.15
N_VALUES = (5, 6, 7)
SKEWS = tuple(k / 8 for k in range(-16, 17))
BURST_WORDS = 64
IDLE_FRAMES = 2
WAKE_WINDOW = 64


@dataclass
class Burst:
    start: int
    data_words: int
    frame_aligned: bool = True

    @property
    def first_data(self):
        return self.start + FILL_WORDS

    @property
    def flush(self):
        return self.first_data + self.data_words

    @property
    def end(self):
        return self.flush + FRAME


@dataclass
class Outcome:
    errors: list = field(default_factory=list)
    delivered: dict = field(default_factory=dict)


def write_events(bursts, d, fill_edges=FILL_WORDS, reenumerate=True):
    """Write edges at c + d for every word c of a burst; the write side counts fill_edges edges first.

    Returns (time, slot, word) for each write. Wake clears the write counter and the edge count
    before each burst unless reenumerate is false. The first flush word halts writing.
    """
    events = []
    pointer = lead = 0
    stopped = False
    for burst in bursts:
        if reenumerate:
            pointer = lead = 0
            stopped = False
        for c in range(burst.start, burst.end):
            if lead < fill_edges:
                lead += 1
                continue
            if c >= burst.flush:
                stopped = True
            if stopped:
                break
            events.append((c + d, pointer, c))
            pointer = (pointer + 1) % DEPTH
    return events


def simulate(n, skew, d, bursts, hold=HOLD, setup=SETUP, fill_edges=FILL_WORDS, reenumerate=True,
             cycles=None):
    """Receiver edge j at j + s reads slot (j - n) mod 8; a word is good when it is the word launched at j - n.

    A read finds the slot's last write at least `setup` before it. A write to that slot from
    `setup` before to `hold` after the read leaves the read undecided, which counts as an error.
    """
    writes = sorted(write_events(bursts, d, fill_edges, reenumerate))
    data = {c for burst in bursts for c in range(burst.first_data, burst.flush)}
    last = max(burst.end for burst in bursts)
    cycles = cycles or int(last + n + 4 * DEPTH)

    slot_word = [None] * DEPTH
    slot_flag = [0] * DEPTH
    seen_flag = [0] * DEPTH
    outcome = Outcome()
    index = 0
    for j in range(cycles):
        time = j + skew
        while index < len(writes) and writes[index][0] <= time - setup:
            _, slot, word = writes[index]
            slot_word[slot] = word
            slot_flag[slot] ^= 1
            index += 1
        slot = (j - n) % DEPTH
        undecided = any(slot == s and time - setup < t < time + hold for t, s, _ in writes[index:index + DEPTH])
        expected = j - n if (j - n) in data else None
        if undecided:
            outcome.errors.append((j, expected, "undecided"))
            continue
        valid = slot_flag[slot] != seen_flag[slot]
        seen_flag[slot] = slot_flag[slot]
        got = slot_word[slot] if valid else None
        if got is not None:
            outcome.delivered[got] = j
        if got != expected:
            outcome.errors.append((j, expected, got))
    return outcome


def latency_errors(d, hold=HOLD, setup=SETUP, n_values=N_VALUES, skews=SKEWS, fill_edges=FILL_WORDS,
                   words=BURST_WORDS):
    """Cases (n, s) in which some data word is not delivered exactly n word cycles after its launch."""
    bursts = [Burst(0, words)]
    failing = []
    for n in n_values:
        for skew in skews:
            if simulate(n, skew, d, bursts, hold, setup, fill_edges).errors:
                failing.append((n, skew))
    return failing


def wake_bursts(words=BURST_WORDS, idle_frames=IDLE_FRAMES, frame_aligned=True):
    """A burst, idle, and a second burst that starts on a frame boundary (or one word late)."""
    first = Burst(0, words)
    start = first.end + idle_frames * FRAME
    if not frame_aligned:
        start += 1
    return [first, Burst(start, words, frame_aligned)]


def wake_errors(d, hold=HOLD, setup=SETUP, n_values=N_VALUES, skews=SKEWS, fill_edges=FILL_WORDS,
                reenumerate=True, frame_aligned=True, words=BURST_WORDS):
    """Words in error at receiver cycles later than 64 word cycles after the wake, summed over every case."""
    bursts = wake_bursts(words, frame_aligned=frame_aligned)
    wake = bursts[1].start
    total = 0
    for n in n_values:
        for skew in skews:
            outcome = simulate(n, skew, d, bursts, hold, setup, fill_edges, reenumerate)
            total += sum(1 for j, _, _ in outcome.errors if j + skew > wake + WAKE_WINDOW)
    return total
