"""The link around petrel_tx and petrel_rx in Icarus: clocks, front end, divider, demux and system."""
import bisect
import collections
import heapq
import math

import numpy as np
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from model.latency import STROBE_LEAD_BITS
from petrel import spice

WORD_PS = 16e12 / (spice.bit_rate_gbps() * 1e9)
CLOCK_PS = WORD_PS / 2
UI_PS = WORD_PS / 16
FS = 1000
MID_CODE = 32
AGGRESSOR_SHIFTS = (31, 77)
PAD = 64
CLEARED_WORD = 0x80
# the transmitter's logic runs this far ahead of its launch, so that a strobe edge can be due
# sooner after the launch than the logic's half-word takes to reach the link model
LEAD_WORDS = 1
# the write edge of word k comes with the strobe edge of bit 16 k + WRITE_BIT of the burst,
# and clk_1g5 follows its strobe edge by DIVIDER_PS
WRITE_BIT = 20 - STROBE_LEAD_BITS
DIVIDER_PS = 1.0

CONTROL, TRAIN, FAILURES, TRIM, DELAY, SLIP, ERRORS, STATUS = range(8)
DATA, PRBS, TRAINING, IDLE = range(4)
QUIET, FILL, BURST, FLUSH = range(4)
STEP_WAKE, STEP_DONE = 5, 7

TX_RISE, TX_FALL, LOCAL_RISE, LOCAL_FALL, STROBE, RX_RISE, RX_FALL, TX_SAMPLE, RX_PRESENT = range(9)


def signed6(value):
    return value - 64 if value >= 32 else value


class LinkError(RuntimeError):
    pass


class RegisterPort:
    """The system's side of one register port, which carries at most one access a word cycle.

    An access is ("write", address, data) or ("read", address). A booked access holds its own
    cycle, and queued accesses take the free cycles in order. Booking a cycle that is taken or
    already driven is a bench error.
    """

    def __init__(self, name):
        self.name = name
        self.booked = {}
        self.waiting = collections.deque()
        self.last = None

    def free(self, cycle):
        return cycle not in self.booked and (self.last is None or cycle > self.last)

    def book(self, cycle, access):
        if self.last is not None and cycle <= self.last:
            raise LinkError(f"{self.name} register port: {access} booked for cycle {cycle}, "
                            f"which was driven already")
        if cycle in self.booked:
            raise LinkError(f"{self.name} register port: {access} and {self.booked[cycle]} "
                            f"fall in the same cycle {cycle}")
        self.booked[cycle] = access

    def queue(self, access):
        self.waiting.append(access)

    def take(self, cycle):
        """The access driven for this cycle; called once for each cycle, in order."""
        if self.last is not None and cycle != self.last + 1:
            raise LinkError(f"{self.name} register port: cycle {cycle} driven after {self.last}")
        self.last = cycle
        access = self.booked.pop(cycle, None)
        if access is None and self.waiting:
            access = self.waiting.popleft()
        return access

    def idle(self):
        return not self.booked and not self.waiting


class Link:
    """One reset-to-end run of both logic blocks, driven event by event."""

    def __init__(self, dut, frontend, n=5, skew=0.0, seed=1, caches=None, latency=None,
                 latency_code=MID_CODE):
        """latency is the path latency d in word cycles at delay code latency_code, the parameter
        set's latency_words at the middle code unless given."""
        self.dut = dut
        self.frontend = frontend
        params = frontend.params
        if abs(params["ui_ps"] - UI_PS) > 1e-3:
            raise LinkError(f"the parameter set's unit interval of {params['ui_ps']} ps is not the link's "
                            f"{UI_PS:.4f} ps (PETREL_RATE_GBPS)")
        self.n = n
        self.skew = skew
        self.delay_ps = params["delay_ps"]
        self.latency = params["latency_words"] if latency is None else latency
        self.latency_code = MID_CODE if latency is None else latency_code
        self.base_ps = self.latency * WORD_PS - WRITE_BIT * UI_PS - DIVIDER_PS \
            - (self.delay_ps[self.latency_code] - self.delay_ps[MID_CODE])
        self.lead_fs = int(LEAD_WORDS * WORD_PS * FS)
        self.rng = np.random.default_rng(seed)
        self.events = []
        self.order = 0
        self.data_bits = bytearray()
        self.strobe_bits = bytearray()
        self.tx_cycle = -1
        self.tx_word = None
        self.local_cycle = -1
        self.count = 0
        self.groups = {}
        self.rx_high = False
        self.drop_next = 0
        self.drop_steps = []
        self.dropped = 0
        self.sent = {}
        self.delivered = {}
        self.extra = []
        self.data_mode = False
        self.tx_port = RegisterPort("transmitter")
        self.rx_port = RegisterPort("receiver")
        self.script = None
        self.wait_cycles = 0
        self.reading = False
        self.read_cycle = None
        self.trace = None
        self.shortfall = 0
        self.skip_fall = False
        self.check_from = None
        self.codes = (MID_CODE, MID_CODE, 0, 0, 0, 0)
        self.clearing = True
        self.code_jumps = []
        self.tx_kinds = [QUIET]
        self.rx_kinds = [QUIET]
        self.writes = []
        self.writes_since_clear = 0
        # links on the same front end may share the responses and spacings they compute
        self.spacing, self.tap_sets, self.decisions = caches if caches is not None else ({}, {}, {})

    # events

    def at(self, time_fs, kind, payload=None):
        heapq.heappush(self.events, (int(round(time_fs)), self.order, kind, payload))
        self.order += 1

    async def reset(self):
        dut = self.dut
        dut.tx_clk.value = 0
        dut.clk.value = 0
        dut.rx_clk_1g5.value = 0
        dut.q.value = CLEARED_WORD
        dut.tx_write.value = 0
        dut.rx_write.value = 0
        dut.n.value = self.n
        await Timer(1000, "ps")
        dut.rst_n.value = 0
        await Timer(1000, "ps")
        dut.rst_n.value = 1
        await Timer(1000, "ps")
        self.start_fs = self.now_fs() + int(3 * WORD_PS * FS)
        self.at(self.logic_time(0), TX_RISE, 0)
        self.at(self.local_time(0), LOCAL_RISE, 0)

    def now_fs(self):
        return int(get_sim_time("fs"))

    def tx_time(self, edge):
        """Launch of the transmitter's half-word taken at this clk edge."""
        return self.start_fs + edge * CLOCK_PS * FS

    def logic_time(self, edge):
        """The same clk edge in the transmitter's logic, which runs ahead of its launch."""
        return self.tx_time(edge) - self.lead_fs

    def local_time(self, cycle):
        return self.start_fs + (cycle + self.skew) * WORD_PS * FS

    async def run(self, script, limit_cycles):
        """Run the link until the script ends or the local cycle count reaches its limit."""
        self.script = script
        self.resume(None)
        while self.events and self.script is not None:
            time_fs, _, kind, payload = heapq.heappop(self.events)
            if kind != STROBE:
                step = time_fs - self.now_fs()
                if step > 0:
                    await Timer(step, "fs")
            self.handle(kind, payload, time_fs)
            if self.local_cycle >= limit_cycles:
                raise LinkError(f"script did not finish within {limit_cycles} word cycles")

    def handle(self, kind, payload, time_fs):
        dut = self.dut
        if kind == TX_RISE:
            dut.tx_clk.value = 1
            self.at(time_fs + FS, TX_SAMPLE, payload)
            self.at(time_fs + CLOCK_PS * FS / 2, TX_FALL, payload)
            self.at(self.logic_time(payload + 1), TX_RISE, payload + 1)
        elif kind == TX_SAMPLE:
            self.transmit(payload, time_fs - FS)
        elif kind == TX_FALL:
            dut.tx_clk.value = 0
            self.system_tx(payload)
        elif kind == LOCAL_RISE:
            dut.clk.value = 1
            self.at(time_fs + WORD_PS * FS / 2, LOCAL_FALL, payload)
            self.at(self.local_time(payload + 1), LOCAL_RISE, payload + 1)
        elif kind == LOCAL_FALL:
            dut.clk.value = 0
            self.receive(payload)
        elif kind == STROBE:
            self.strobe_edge(payload, time_fs)
        elif kind == RX_RISE:
            if int(dut.rx.retimer.write.value):
                self.writes.append((time_fs, self.writes_since_clear))
                self.writes_since_clear += 1
            dut.rx_clk_1g5.value = 1
            self.rx_high = True
        elif kind == RX_FALL:
            dut.rx_clk_1g5.value = 0
            self.rx_high = False
        elif kind == RX_PRESENT:
            self.present(payload)

    # transmitter side

    def transmit(self, edge, time_fs):
        dut = self.dut
        d = int(dut.d.value)
        s = int(dut.s.value)
        first = len(self.data_bits)
        assert first == 8 * edge
        for i in range(8):
            self.data_bits.append((d >> i) & 1)
            self.strobe_bits.append((s >> i) & 1)
        launch = self.tx_time(edge)
        dly, duty = self.codes[:2]
        spacing = self.spacing.get((dly, duty))
        if spacing is None:
            spacing = self.spacing[(dly, duty)] = self.frontend.spacing_ps(dly, duty)
        shift = self.base_ps + self.delay_ps[dly] - self.delay_ps[MID_CODE]
        for i in range(8):
            j = first + i
            previous = self.strobe_bits[j - 1] if j > 0 else 0
            if self.strobe_bits[j] == previous:
                continue
            # a lost pulse takes its rising and its falling edge
            if self.strobe_bits[j] and self.drop_next > 0:
                self.drop_next -= 1
                self.dropped += 1
                self.skip_fall = True
                continue
            if not self.strobe_bits[j] and self.skip_fall:
                self.skip_fall = False
                continue
            t = launch + (i * UI_PS + shift + (spacing if j % 2 else 0.0)) * FS
            if t <= self.now_fs():
                raise LinkError(f"strobe edge {j} is due {(self.now_fs() - t) / FS:.1f} ps before "
                                f"the transmitter's logic gave its half-word")
            self.at(t, STROBE, j)

    def system_tx(self, edge):
        """The system's transmitter side, for the word taken at the next word edge."""
        dut = self.dut
        if edge % 2 == 0:
            cycle = edge // 2 + 1
            self.tx_cycle = cycle - 1
            self.tx_kinds.append(int(dut.tx.plan.kind.value))
            access = self.tx_port.take(cycle)
            dut.tx_write.value = 0
            if access is not None:
                if access[0] != "write":
                    raise LinkError(f"transmitter register port: {access} is not a write")
                dut.tx_address.value = access[1]
                dut.tx_wdata.value = access[2]
                dut.tx_write.value = 1
            self.tx_word = int(self.rng.integers(0, 1 << 16))
            dut.tx_word.value = self.tx_word
        elif self.tx_word is not None and int(dut.ready.value):
            # ready changes on the edge between words, where the word presented
            # half a word cycle earlier is still waiting for its word edge
            self.sent[self.tx_cycle + 1] = self.tx_word

    # strobe path, divider and demux

    def divider_cleared(self):
        self.count = 0
        self.groups = {}
        self.writes_since_clear = 0
        if self.rx_high:
            self.dut.rx_clk_1g5.value = 0
            self.rx_high = False
        self.dut.q.value = CLEARED_WORD

    def strobe_edge(self, j, time_fs):
        if self.clearing:
            self.divider_cleared()
            return
        self.count += 1
        self.groups.setdefault((self.count - 1) // 8, []).append(j)
        if self.count % 8 == 5:
            if self.count > 5:
                self.at(time_fs - 2 * FS, RX_PRESENT, (self.count - 13) // 8)
            self.at(time_fs + DIVIDER_PS * FS, RX_RISE)
        elif self.count % 8 == 1 and self.count > 1:
            self.at(time_fs + DIVIDER_PS * FS, RX_FALL)

    def present(self, group):
        """q for the next rising edge of clk_1g5: the decisions of strobe edges 8w+1 to 8w+8."""
        dut = self.dut
        edges = self.groups.pop(group, [])
        dly, duty, trim_a, trim_b, cal, chop = self.codes
        decision = self.decisions.get((dly, duty, chop))
        if decision is None:
            decision = self.decisions[(dly, duty, chop)] = self.frontend.duty_decision(dly, duty,
                                                                                        chop)
        dut.dec.value = decision
        if len(edges) != 8:
            raise LinkError(f"demux word {group} has {len(edges)} edges")
        sets = self.taps(*self.codes[:2])
        ahead = max(-int(offsets[0]) for offsets, _, _ in sets)
        behind = max(int(offsets[-1]) for offsets, _, _ in sets)
        low = max(0, (edges[0] - behind - 1) & ~1)
        high = edges[-1] + max(ahead, 0) + 1
        bits = np.zeros(high - low, dtype=np.int8)
        known = min(high, len(self.data_bits))
        bits[:known - low] = np.frombuffer(self.data_bits, dtype=np.int8, count=known - low,
                                           offset=low)
        if known < high:
            self.shortfall += 1
        aggressors = []
        for shift in AGGRESSOR_SHIFTS:
            pattern = np.zeros_like(bits)
            start = max(low - shift, 0)
            stop = max(known - shift, 0)
            if stop > start:
                pattern[start + shift - low:stop + shift - low] = np.frombuffer(
                    self.data_bits, dtype=np.int8, count=stop - start, offset=start)
            aggressors.append(pattern)
        decisions = self.decide(bits, aggressors, low, edges)
        q = 0
        for i, j in enumerate(edges):
            q |= int(decisions[i]) << i
        dut.q.value = q

    def taps(self, dly, duty):
        """Responses at the two slicers' sampling instants, one value for each bit offset.

        Decision j of slicer a samples at ta + (j - j mod 2) T and of slicer b at tb - T + (j - j mod 2) T,
        with ta and tb from the front end, and bit j - o adds its own parity's response there. Each
        value is that single bit's share of the front end's superposition.
        """
        found = self.tap_sets.get((dly, duty))
        if found is not None:
            return found
        frontend = self.frontend
        pulse = frontend.params["pulse"]
        first = pulse["start_ps"]
        last = first + pulse["step_ps"] * (len(pulse["victim_mv"]) - 1)
        ta, tb = frontend.sample_times_ps(dly, duty)
        sets = []
        for parity, phase in ((0, ta), (1, tb - UI_PS)):
            # the odd response starts about a UI after the even one, hence a UI of reach either side
            lowest = math.ceil((first - phase) / UI_PS) - 1
            highest = math.floor((last - phase) / UI_PS) + 1
            offsets = np.arange(lowest, highest + 1)
            decision = 2 * (abs(lowest) + abs(highest) + 2) + parity
            time = phase + decision * UI_PS
            bit = decision - offsets
            # bit i adds p_(i mod 2)(t - 2 floor(i / 2) T), as FrontEnd.waveform_mv superposes
            since = time - 2 * (bit // 2) * UI_PS
            odd = bit % 2 == 1
            grid = first + pulse["step_ps"] * np.arange(len(pulse["victim_mv"]))

            def response(even, odd_response):
                return np.where(odd, np.interp(since, grid, odd_response, left=0.0, right=0.0),
                                np.interp(since, grid, even, left=0.0, right=0.0))

            victim = response(pulse["victim_mv"], pulse["victim_odd_mv"])
            aggressors = [response(even, odd_response)
                          for even, odd_response in zip(pulse["aggressor_mv"], pulse["aggressor_odd_mv"])]
            sets.append((offsets, victim, aggressors))
        self.tap_sets[(dly, duty)] = sets
        return sets

    def decide(self, bits, aggressors, low, edges):
        """Decisions of the given strobe edges, as the front end's slice gives them."""
        dly, duty, trim_a, trim_b, cal, chop = self.codes
        theta = self.frontend.thresholds_mv(trim_a, trim_b)
        if cal:
            ref = self.frontend.params["ref_mv"]
            return [int(ref - theta[j % 2] > 0) for j in edges]
        sets = self.taps(dly, duty)
        pad = PAD
        stack = np.zeros((3, bits.size + 2 * pad))
        stack[0, pad:pad + bits.size] = bits
        stack[1, pad:pad + bits.size] = aggressors[0]
        stack[2, pad:pad + bits.size] = aggressors[1]
        edges = np.asarray(edges)
        decisions = np.zeros(edges.size, dtype=int)
        for parity in (0, 1):
            chosen = np.flatnonzero(edges % 2 == parity)
            offsets, victim, responses = sets[parity]
            index = (edges[chosen] - low + pad)[:, None] - offsets[None, :]
            level = stack[0][index] @ victim + stack[1][index] @ responses[0] \
                + stack[2][index] @ responses[1]
            decisions[chosen] = level - theta[parity] > 0
        return decisions

    # receiver side and the system

    def receive(self, cycle):
        dut = self.dut
        self.local_cycle = cycle
        previous = self.codes
        self.codes = (int(dut.dly.value), int(dut.duty.value), signed6(int(dut.trim_a.value)),
                      signed6(int(dut.trim_b.value)), int(dut.cal.value), int(dut.chop.value))
        if cycle > 0 and max(abs(self.codes[0] - previous[0]), abs(self.codes[1] - previous[1])) > 1:
            self.code_jumps.append((cycle, previous[:2], self.codes[:2]))
        self.rx_kinds.append(int(dut.rx.idle.plan.kind.value))
        self.clearing = bool(int(dut.div_rst.value))
        if self.clearing:
            self.divider_cleared()
        self.valid = int(dut.valid.value)
        if self.valid:
            word = int(dut.word.value)
            launched = cycle - self.n
            if self.check_from is not None and launched >= self.check_from:
                if launched in self.delivered or self.sent.get(launched) != word:
                    self.extra.append((cycle, word))
                else:
                    self.delivered[launched] = cycle
        if self.trace is not None:
            self.trace.append(self.snapshot(cycle))

        # system first, then the port for the next cycle
        # The script must run before the port is driven, so that an access it asks for now can
        # still take the next cycle.
        if self.reading:
            if self.read_cycle == cycle:
                self.reading = False
                self.read_cycle = None
                self.resume(int(dut.rx_rdata.value))
        elif self.wait_cycles > 0:
            self.wait_cycles -= 1
        else:
            self.resume(None)
        self.drive_rx(cycle + 1)

    def drive_rx(self, cycle):
        """Drive the receiver's port for the rising edge of this cycle: a write lasts one cycle, and
        a read's data is taken at the next falling edge."""
        dut = self.dut
        access = self.rx_port.take(cycle)
        dut.rx_write.value = 0
        if access is None:
            return
        dut.rx_address.value = access[1]
        if access[0] == "write":
            dut.rx_wdata.value = access[2]
            dut.rx_write.value = 1
        elif access[0] == "read":
            self.read_cycle = cycle
        else:
            raise LinkError(f"receiver register port: unknown access {access!r}")

    def resume(self, value):
        while self.script is not None:
            try:
                request = self.script.send(value)
            except StopIteration:
                self.script = None
                return
            value = None
            if isinstance(request, int):
                if request > 0:
                    self.wait_cycles = request - 1
                    return
            elif request[0] == "read":
                self.rx_port.queue(("read", request[1]))
                self.reading = True
                return
            elif request[0] == "write":
                self.rx_port.queue(("write", request[1], request[2]))
            elif request[0] == "both":
                # the same enumerated cycle at both ends, the first that both ports have free,
                # or the cycle asked for
                if len(request) > 3:
                    cycle = request[3]
                    if not (self.rx_port.free(cycle) and self.tx_port.free(cycle)):
                        raise LinkError(f"write of {request[2]} to address {request[1]} asked for "
                                        f"cycle {cycle}, which a port has driven or booked")
                else:
                    cycle = max(self.local_cycle, self.tx_cycle) + 3
                    while not (self.rx_port.free(cycle) and self.tx_port.free(cycle)):
                        cycle += 1
                access = ("write", request[1], request[2])
                self.rx_port.book(cycle, access)
                self.tx_port.book(cycle, access)
                value = cycle
            else:
                raise LinkError(f"unknown request {request!r}")

    def snapshot(self, cycle):
        dut = self.dut
        dly, duty, trim_a, trim_b, cal, chop = self.codes
        return (cycle, int(dut.rx.trainer.step.value), trim_a, trim_b, dly, duty, chop,
                int(dut.rx.slip.value), int(dut.rx.word_errors.value) if int(dut.rx.checked.value) else 0)

    def missing(self, until):
        """Words sent whose delivery cycle has passed without them."""
        return sorted(c for c in self.sent if c + self.n < until and c not in self.delivered)

    def write_latencies(self):
        """Each write edge of the retimer less the launch of the word it stores, in word cycles.

        Write k after a clear stores word c + k, where c is the first word of the first burst
        frame launched before the write.
        """
        firsts = [c for c in range(1, len(self.tx_kinds))
                  if self.tx_kinds[c] == BURST and self.tx_kinds[c - 1] == FILL]
        launches = [self.tx_time(2 * c) for c in firsts]
        latencies = []
        for time_fs, k in self.writes:
            index = bisect.bisect_left(launches, time_fs)
            if index == 0:
                raise LinkError(f"write edge at {time_fs / FS:.1f} ps comes before any burst frame")
            latencies.append((time_fs - self.tx_time(2 * (firsts[index - 1] + k))) / (WORD_PS * FS))
        return latencies

    def plan_mismatches(self):
        """Enumerated words at which the receiver's frame plan differs from the transmitter's."""
        common = min(len(self.tx_kinds), len(self.rx_kinds))
        return [c for c in range(common) if self.tx_kinds[c] != self.rx_kinds[c]]
