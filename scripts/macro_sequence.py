"""Macro bench sequence: clock edges, commands and the pattern they must return."""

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


# Commands, one per clock edge. Consecutive reads return complementary words,
# and the write sampled together with ret = 1 must be ignored.
COMMANDS = [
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
]
TAIL_NS = PERIOD_NS


def edge_times():
    """Rising clock edges, one per command; the dwell delays the edge that carries it."""
    times = []
    t = FIRST_EDGE_NS
    for command in COMMANDS:
        if command.get("dwell"):
            t += DWELL_NS
        times.append(t)
        t += PERIOD_NS
    return times


def stop_time():
    return edge_times()[-1] + TAIL_NS


def accepted(index):
    """An access is accepted when ce is set, ret is 0 and the previous edge sampled ret = 0."""
    command = COMMANDS[index]
    if "op" not in command or command["ret"]:
        return False
    return index > 0 and COMMANDS[index - 1]["ret"] == 0


def expected_reads():
    """(edge index, address, expected word) for every accepted read."""
    words = initial_words()
    reads = []
    for index, command in enumerate(COMMANDS):
        if not accepted(index):
            continue
        if command["op"] == "write":
            words[command["addr"]] = command["data"]
        else:
            reads.append((index, command["addr"], words[command["addr"]]))
    return reads


def wake_edges():
    """(edge that samples ret = 0, edge of the first read after it, ret fall time)."""
    times = edge_times()
    wakes = []
    for index in range(1, len(COMMANDS)):
        if COMMANDS[index]["ret"] == 0 and COMMANDS[index - 1]["ret"] == 1:
            first_read = next(i for i in range(index + 1, len(COMMANDS))
                              if accepted(i) and COMMANDS[i]["op"] == "read")
            wakes.append((index, first_read, times[index - 1] + INPUT_AFTER_EDGE_NS))
    return wakes


def words_before(edge_index):
    """Array contents expected just before the given edge."""
    words = initial_words()
    for index, command in enumerate(COMMANDS[:edge_index]):
        if accepted(index) and command["op"] == "write":
            words[command["addr"]] = command["data"]
    return words


def cell_check_times():
    """Times at which every cell node is compared with the pattern: just before each first read."""
    times = edge_times()
    return [(first_read, times[first_read] - 0.5) for _, first_read, _ in wake_edges()]


def active_window():
    """Edges bounding the alternating write and read cycles used for active power."""
    times = edge_times()
    return times[3], times[11]
