"""Macro bench sequences: clock edges, commands and the pattern they must return."""

PERIOD_NS = 20.0
FIRST_EDGE_NS = 10.0
EDGE_NS = 0.1              # input and clock edges at the bench sources
INPUT_AFTER_EDGE_NS = 1.0  # inputs for the next edge change this long after an edge;
                           # ret falling there is the latest case for the user
RESET_RELEASE_NS = 3.0
DWELL_NS = 200.0           # clock stopped in retention
WORDS = 16
BITS = 16
MASK = (1 << BITS) - 1

PATTERN = 0xA5C3
INVERSE = PATTERN ^ MASK


def initial_words():
    """Word contents at the start, held by the array in retention."""
    words = [((0x1111 * index) ^ 0x5A5A) & MASK for index in range(WORDS)]
    words[0x0] = PATTERN
    words[0x5] = PATTERN
    words[0xA] = INVERSE
    words[0xF] = PATTERN
    return words


# Whole macro: consecutive reads return complementary words, and the write
# sampled together with ret = 1 must be ignored.
MACRO_COMMANDS = [
    {"ret": 1},                                       # E0: ret falls after it
    {"ret": 0},                                       # E1: wake, ready rises
    {"ret": 0, "op": "read", "addr": 0x0},            # E2
    {"ret": 0, "op": "write", "addr": 0x5, "data": INVERSE},
    {"ret": 0, "op": "read", "addr": 0x5},
    {"ret": 0, "op": "write", "addr": 0xA, "data": PATTERN},
    {"ret": 0, "op": "read", "addr": 0xA},
    {"ret": 0, "op": "write", "addr": 0xF, "data": INVERSE},
    {"ret": 0, "op": "read", "addr": 0xF},
    {"ret": 0, "op": "write", "addr": 0x0, "data": INVERSE},
    {"ret": 0, "op": "read", "addr": 0xA},            # E10
    {"ret": 1, "op": "write", "addr": 0x5, "data": PATTERN},   # E11: entry
    {"ret": 1, "dwell": True},                        # E12 after the dwell
    {"ret": 0},                                       # E13: wake
    {"ret": 0, "op": "read", "addr": 0x0},            # E14
    {"ret": 0, "op": "read", "addr": 0xA},
    {"ret": 0, "op": "read", "addr": 0x5},
    {"ret": 0, "op": "read", "addr": 0xA},            # E17
    {"ret": 0},                                       # E18: clocked idle cycle
]

# Short form for the drawn column: the reset state is retention, so the
# first edge wakes with ret already low, and complementary writes and reads
# of four words follow, each predecoder output once.
COLUMN_READ_COMMANDS = [
    {"ret": 0},                                       # E0: wake from reset
    {"ret": 0, "op": "read", "addr": 0x0},            # E1
    {"ret": 0, "op": "write", "addr": 0x5, "data": INVERSE},
    {"ret": 0, "op": "read", "addr": 0x5},
    {"ret": 0, "op": "write", "addr": 0xA, "data": PATTERN},
    {"ret": 0, "op": "read", "addr": 0xA},
    {"ret": 0, "op": "write", "addr": 0xF, "data": INVERSE},
    {"ret": 0, "op": "read", "addr": 0xF},
    {"ret": 0, "op": "read", "addr": 0xA},
    {"ret": 0, "op": "read", "addr": 0x5},            # E9
]

# One wake and two complementary reads, for the model's comparison with the
# transistors: the second read moves every dout bit.
MODEL_READ_COMMANDS = [
    {"ret": 0},                                       # E0: wake from reset
    {"ret": 0, "op": "read", "addr": 0x0},            # E1
    {"ret": 0, "op": "read", "addr": 0xA},            # E2
]


class Sequence:
    """One bench's commands, one per rising clock edge, from the retention state of reset."""

    PERIOD_NS = PERIOD_NS
    EDGE_NS = EDGE_NS
    INPUT_AFTER_EDGE_NS = INPUT_AFTER_EDGE_NS
    RESET_RELEASE_NS = RESET_RELEASE_NS
    WORDS = WORDS
    BITS = BITS
    MASK = MASK
    PATTERN = PATTERN
    INVERSE = INVERSE
    TAIL_NS = PERIOD_NS

    def __init__(self, name, commands, active_edges, read_edge, timed_wake):
        self.name = name
        self.COMMANDS = commands
        self.active_edges = active_edges
        self.read_edge = read_edge
        # A wake whose ret fell before the run started has no edge to time from.
        self.timed_wake = timed_wake

    @staticmethod
    def initial_words():
        return initial_words()

    def ret_before(self, index):
        """ret sampled by the edge before this one; reset holds the macro in retention."""
        return 1 if index == 0 else self.COMMANDS[index - 1]["ret"]

    def edge_times(self):
        """Rising clock edges, one per command; the dwell delays the edge that carries it."""
        times = []
        t = FIRST_EDGE_NS
        for command in self.COMMANDS:
            if command.get("dwell"):
                t += DWELL_NS
            times.append(t)
            t += PERIOD_NS
        return times

    def stop_time(self):
        return self.edge_times()[-1] + self.TAIL_NS

    def accepted(self, index):
        """An access is accepted when ce is set, ret is 0 and the previous edge sampled ret = 0."""
        command = self.COMMANDS[index]
        if "op" not in command or command["ret"]:
            return False
        return index > 0 and self.COMMANDS[index - 1]["ret"] == 0

    def expected_reads(self):
        """(edge index, address, expected word) for every accepted read."""
        words = initial_words()
        reads = []
        for index, command in enumerate(self.COMMANDS):
            if not self.accepted(index):
                continue
            if command["op"] == "write":
                words[command["addr"]] = command["data"]
            else:
                reads.append((index, command["addr"], words[command["addr"]]))
        return reads

    def wake_edges(self):
        """(edge that samples ret = 0, edge of the first read after it, ret fall time)."""
        times = self.edge_times()
        wakes = []
        for index in range(len(self.COMMANDS)):
            if self.COMMANDS[index]["ret"] == 0 and self.ret_before(index) == 1:
                first_read = next(i for i in range(index + 1, len(self.COMMANDS))
                                  if self.accepted(i) and self.COMMANDS[i]["op"] == "read")
                fall = times[index - 1] + INPUT_AFTER_EDGE_NS if index else 0.0
                wakes.append((index, first_read, fall))
        return wakes

    def words_before(self, edge_index):
        """Array contents expected just before the given edge."""
        words = initial_words()
        for index, command in enumerate(self.COMMANDS[:edge_index]):
            if self.accepted(index) and command["op"] == "write":
                words[command["addr"]] = command["data"]
        return words

    def cell_check_times(self):
        """Times at which every cell node is compared with the pattern: just before each first read."""
        times = self.edge_times()
        return [(first_read, times[first_read] - 0.5) for _, first_read, _ in self.wake_edges()]

    def read_window(self):
        """Back-to-back read cycles at the end of the run, for the energy of a read."""
        times = self.edge_times()
        last = max(index for index, _, _ in self.expected_reads())
        end = times[last + 1] if last + 1 < len(times) else self.stop_time()
        return times[self.read_edge], end

    def read_cycles(self):
        """Number of read cycles in the read window."""
        first, last = self.read_window()
        return round((last - first) / PERIOD_NS)

    def write_windows(self):
        """The cycle of every accepted write, from its edge to the next."""
        times = self.edge_times()
        return [(times[index], times[index] + PERIOD_NS) for index, command in enumerate(self.COMMANDS)
                if self.accepted(index) and command["op"] == "write"]

    def idle_windows(self):
        """Clocked cycles with ce low after a wake has finished: no access, ret low."""
        times = self.edge_times()
        return [(times[index], times[index] + PERIOD_NS) for index, command in enumerate(self.COMMANDS)
                if "op" not in command and command["ret"] == 0 and self.ret_before(index) == 0]

    def active_window(self):
        """Edges bounding the alternating write and read cycles used for active power."""
        times = self.edge_times()
        first, last = self.active_edges
        return times[first], times[last]


MACRO = Sequence("macro", MACRO_COMMANDS, active_edges=(3, 11), read_edge=15, timed_wake=True)
COLUMN_READ = Sequence("column_read", COLUMN_READ_COMMANDS, active_edges=(2, 8), read_edge=8,
                       timed_wake=False)
MODEL_READ = Sequence("model_read", MODEL_READ_COMMANDS, active_edges=(1, 2), read_edge=1,
                      timed_wake=False)
SEQUENCES = {sequence.name: sequence for sequence in (MACRO, COLUMN_READ, MODEL_READ)}

# The whole macro's sequence, by its old names
COMMANDS = MACRO.COMMANDS
TAIL_NS = MACRO.TAIL_NS
edge_times = MACRO.edge_times
stop_time = MACRO.stop_time
accepted = MACRO.accepted
expected_reads = MACRO.expected_reads
wake_edges = MACRO.wake_edges
words_before = MACRO.words_before
cell_check_times = MACRO.cell_check_times
active_window = MACRO.active_window
read_window = MACRO.read_window
read_cycles = MACRO.read_cycles
write_windows = MACRO.write_windows
idle_windows = MACRO.idle_windows
