"""Idle requests of every length and start for the logic bench, placed on the transmitter's frame plan."""
import bisect
import collections

from logic_link import BURST, CONTROL, DATA, FILL, FLUSH, IDLE, QUIET

FRAME = 8
TAKE_POSITION = 4
POSITIONS = tuple(range(FRAME))
HOLDS = tuple(range(1, 21))
# kinds of a request's first word and of the word a frame before it
STARTS = {"data": (BURST, BURST), "first quiet": (QUIET, FLUSH), "second quiet": (QUIET, QUIET),
          "fill": (FILL, QUIET)}
KIND_NAMES = {QUIET: "quiet", FILL: "fill", BURST: "burst", FLUSH: "flush"}
# frames from a taken request's own frame to the frame a following request starts in
AFTER_TAKE = {"first quiet": 2, "second quiet": 3, "fill": 4}
TAIL_WORDS = 40


class FramePlan:
    """Frame kinds of the transmitter by enumerated word, from the patterns written to both ends.

    A pattern written in cycle w is seen by the words from w + 1 on, as the register blocks take
    a write at the edge that takes word w.
    """

    def __init__(self):
        self.cycle = 0
        self.kind = QUIET
        self.quiet_frames = 2
        self.taken = False
        self.pattern = IDLE

    def copy(self):
        other = FramePlan()
        other.__dict__.update(self.__dict__)
        return other

    def step(self, writes):
        """The kind of word self.cycle; writes maps a cycle to the pattern written in it."""
        position = self.cycle % FRAME
        request = self.pattern == IDLE
        kind = self.kind
        if request and position == TAKE_POSITION and kind in (FILL, BURST):
            self.taken = True
        if position == FRAME - 1:
            if kind == QUIET:
                self.kind = FILL if not request and self.quiet_frames else QUIET
                self.quiet_frames = min(self.quiet_frames + 1, 2)
            elif kind in (FILL, BURST):
                self.kind = FLUSH if self.taken else BURST
            else:
                self.kind = QUIET
                self.quiet_frames = 0
            self.taken = False
        self.pattern = writes.get(self.cycle, self.pattern)
        self.cycle += 1
        return kind

    def frame_kinds(self, writes, frames):
        """Kinds of the next whole frames, from a copy; the plan must stand at a frame boundary."""
        if self.cycle % FRAME:
            raise ValueError(f"plan at word {self.cycle}, not at a frame boundary")
        ahead = self.copy()
        kinds = []
        for _ in range(frames):
            kinds.append(ahead.step(writes))
            for _ in range(FRAME - 1):
                ahead.step(writes)
        return kinds


def take_offset(position, hold):
    """Frames after its own in which a request starting in a burst frame is taken, or None."""
    last = position + hold - 1
    for frame in (0, 1):
        if position <= frame * FRAME + TAKE_POSITION <= last:
            return frame
    return None


def fits(leader, trailer):
    """Whether the trailer's request can start after the leader's has been dropped."""
    _, position, hold = leader
    start, trailer_position, _ = trailer
    frames = take_offset(position, hold) + AFTER_TAKE[start]
    return frames * FRAME + trailer_position > position + hold


def episodes():
    """Each case of the grid once, as one or two requests.

    A request that starts in a quiet or fill frame follows a taken data-frame request (its
    leader), so that the quiet and fill frames are there. The taken data-frame cases serve as
    leaders in turn.
    """
    data = [("data", position, hold) for position in POSITIONS for hold in HOLDS]
    leaders = collections.deque(case for case in data if take_offset(case[1], case[2]) is not None)
    plan = [[case] for case in data if take_offset(case[1], case[2]) is None]
    unused = set(leaders)
    for start in AFTER_TAKE:
        for position in POSITIONS:
            for hold in HOLDS:
                trailer = (start, position, hold)
                for _ in range(len(leaders)):
                    leader = leaders[0]
                    leaders.rotate(-1)
                    if fits(leader, trailer):
                        break
                else:
                    raise ValueError(f"no leader fits {trailer}")
                unused.discard(leader)
                plan.append([leader, trailer])
    if unused:
        raise ValueError(f"{len(unused)} taken data-frame cases lead no request")
    return plan


def schedule(start, plan):
    """Pattern writes and cases for the episodes, from data written in cycle start.

    Returns (writes, cases, end): writes maps a cycle to the pattern written in it, each case is
    (start, position, hold, first word), and end is the cycle after which the run may stop.
    """
    writes = {start: DATA}
    cases = []
    frames = FramePlan()
    while frames.cycle <= start:
        frames.step(writes)
    frames = advance_to_frame(frames, writes)
    last_write = start
    for episode in plan:
        leader = episode[0]
        # the leader starts in a burst frame after a whole burst frame
        while True:
            kinds = frames.frame_kinds(writes, 2)
            first = frames.cycle + FRAME + leader[1]
            if kinds == [BURST, BURST] and first - 1 > last_write:
                break
            frames = advance_frame(frames, writes)
        first_words = [first]
        last_write = book(writes, first, leader[2])
        if len(episode) > 1:
            trailer = episode[1]
            frame = (first // FRAME) + take_offset(leader[1], leader[2]) + AFTER_TAKE[trailer[0]]
            trailer_first = frame * FRAME + trailer[1]
            if trailer_first - 1 <= last_write:
                raise ValueError(f"{trailer} starts before {leader} is dropped")
            first_words.append(trailer_first)
            last_write = book(writes, trailer_first, trailer[2])
        for case, word in zip(episode, first_words):
            found = word_kinds(frames, writes, word - FRAME, word)
            if (found[-1], found[0]) != STARTS[case[0]]:
                raise ValueError(f"{case} would start on a {KIND_NAMES[found[-1]]} word")
        for case, word in zip(episode, first_words):
            cases.append((*case, word))
        # the next leader's frame search starts from the last request's frame
        while frames.cycle + FRAME <= first_words[-1]:
            frames = advance_frame(frames, writes)
    while True:
        kinds = frames.frame_kinds(writes, 1)
        if kinds == [BURST] and frames.cycle > last_write:
            break
        frames = advance_frame(frames, writes)
    return writes, cases, frames.cycle + TAIL_WORDS


def book(writes, first, hold):
    """The request on words first to first + hold - 1; returns the cycle of its last write."""
    if first - 1 in writes or first + hold - 1 in writes:
        raise ValueError(f"a request at word {first} falls on a cycle already written")
    writes[first - 1] = IDLE
    writes[first + hold - 1] = DATA
    return first + hold - 1


def word_kinds(frames, writes, first, last):
    """Kinds of words first to last, from a copy of the plan."""
    if first < frames.cycle:
        raise ValueError(f"word {first} is already behind the plan")
    ahead = frames.copy()
    kinds = []
    while ahead.cycle <= last:
        kind = ahead.step(writes)
        if ahead.cycle > first:
            kinds.append(kind)
    return kinds


def advance_frame(frames, writes):
    for _ in range(FRAME):
        frames.step(writes)
    return frames


def advance_to_frame(frames, writes):
    while frames.cycle % FRAME:
        frames.step(writes)
    return frames


def idle_script(link, overrides, plan):
    """Codes as overrides, data, then every request of the plan at its cycle and words to the end.

    Leaves the cases on link.idle_cases.
    """
    yield from overrides
    start = yield ("both", CONTROL, DATA)
    writes, link.idle_cases, end = schedule(start, plan)
    link.check_from = start + 1
    for cycle in sorted(writes):
        if cycle != start:
            yield ("both", CONTROL, writes[cycle], cycle)
    yield end - link.local_cycle


def tally(firsts, lost, extra):
    """Words lost and words delivered that were not sent, for each case.

    firsts are the cases' first request words in ascending order. A case owns every word launched
    from its first request word up to the next case's; lost are launch cycles and extra the launch
    cycles that delivered words stand for. Returns one [lost, extra] pair a case, and the words
    that fall before the first case.
    """
    if any(b <= a for a, b in zip(firsts, firsts[1:])):
        raise ValueError("the cases' first words must ascend")
    counts = [[0, 0] for _ in firsts]
    before = 0
    for column, launches in enumerate((lost, extra)):
        for cycle in launches:
            index = bisect.bisect_right(firsts, cycle) - 1
            if index < 0:
                before += 1
            else:
                counts[index][column] += 1
    return counts, before


def start_errors(cases, kinds):
    """Cases whose first word, or the word a frame before it, is not of the kind the case names."""
    wrong = []
    for start, position, hold, first in cases:
        wanted = STARTS[start]
        if first >= len(kinds):
            wrong.append((start, position, hold, first, "not reached"))
            continue
        found = (kinds[first], kinds[first - FRAME])
        if found != wanted:
            wrong.append((start, position, hold, first,
                          " after ".join(KIND_NAMES[kind] for kind in found)))
    return wrong
