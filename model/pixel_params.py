"""Parameters of each characterised pixel instance, from the records of the characterisation deck."""
import math

CODES = 32
BAND = 0.003


def read_columns(path, names_line=True):
    # whitespace columns; with names_line the first line names them (ngspice's wrdata with wr_vecnames)
    rows = []
    names = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if names is None and names_line:
                names = fields
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()[:80]!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f"{path}:{number}: value not finite")
            if rows and len(values) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(values)} columns against {len(rows[0])}")
            rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    return names, rows


def read_trace(path, columns):
    """A record of wrdata with its names line: the scale and the given number of traces."""
    _, rows = read_columns(path)
    if len(rows[0]) != columns + 1:
        raise ValueError(f"{path}: {len(rows[0]) - 1} traces, expected {columns}")
    return [[row[index] for row in rows] for index in range(columns + 1)]


def mirror(points):
    """Slope and offset of the membrane current against the photocurrent through two points."""
    (low, at_low), (high, at_high) = sorted(points)
    slope = (at_high - at_low) / (high - low)
    return slope, at_low - slope * low


def chain_points(currents, membrane, indices):
    """Slope and offset of the membrane current at each code of the sweep's chain, from its record: two
    photocurrents at each step."""
    from pixel_deck import CHAIN, HIGH, LOW
    steps = len(CHAIN)
    if len(currents) != 2 * steps:
        raise ValueError(f"the chain sweep holds {len(currents)} points, expected {2 * steps}")
    measured = {}
    for step, code in enumerate(CHAIN):
        pair = range(2 * step, 2 * step + 2)
        if any(indices[index] != step for index in pair):
            raise ValueError(f"the chain sweep does not hold step {step} at points {pair[0]} and {pair[1]}")
        found = sorted(currents[index] for index in pair)
        if any(abs(value / wanted - 1) > 1e-6 for value, wanted in zip(found, (LOW, HIGH))):
            raise ValueError(f"the chain sweep's currents at step {step} are not {LOW:g} and {HIGH:g} A")
        measured[code] = mirror([(currents[index], membrane[index]) for index in pair])
    return measured


def code_sums(base, branches):
    """Value at each code: the base's plus that of every branch the code joins, branches by bit."""
    return [base + sum(branches[bit] for bit in range(5) if code >> bit & 1) for code in range(CODES)]


def chain_gains(slopes):
    """Gain at every code from the gains at the chain's codes, each branch taken from the step that
    sets its bit."""
    from pixel_deck import CHAIN
    branches = [0.0] * 5
    for before, after in zip(CHAIN, CHAIN[1:]):
        branches[(after ^ before).bit_length() - 1] = slopes[after] - slopes[before]
    return code_sums(slopes[CHAIN[0]], branches)


def dark_and_leak(slopes, offsets):
    """Least-squares split of the offsets into a part that scales with the code's gain (a pd current
    mirrored with the photocurrent) and a constant part (a current out of the membrane)."""
    count = len(slopes)
    mean_slope = sum(slopes) / count
    mean_offset = sum(offsets) / count
    spread = sum((slope - mean_slope) ** 2 for slope in slopes)
    if spread <= 1e-12 * count * mean_slope ** 2:
        raise ValueError("the gain does not change with the code")
    dark = sum((slope - mean_slope) * (offset - mean_offset) for slope, offset in zip(slopes, offsets)) / spread
    leak = dark * mean_slope - mean_offset
    residual = max(abs(slope * dark - leak - offset) for slope, offset in zip(slopes, offsets))
    return dark, leak, residual


def branches(gains):
    """Base and the five branch gains of a binary-weighted mirror, by least squares over the 32 codes,
    and the largest residual."""
    # normal equations of gain[c] = base + sum(bit_k(c) b_k)
    columns = [[1.0] + [float((code >> bit) & 1) for bit in range(5)] for code in range(CODES)]
    size = 6
    matrix = [[sum(row[i] * row[j] for row in columns) for j in range(size)] for i in range(size)]
    vector = [sum(row[i] * gain for row, gain in zip(columns, gains)) for i in range(size)]
    solution = solve(matrix, vector)
    residual = max(abs(sum(a * b for a, b in zip(row, solution)) - gain) for row, gain in zip(columns, gains))
    return solution, residual


def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda index: abs(rows[index][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ValueError("singular system")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for index in range(size):
            if index != column:
                factor = rows[index][column] / rows[column][column]
                rows[index] = [a - factor * b for a, b in zip(rows[index], rows[column])]
    return [rows[index][size] / rows[index][index] for index in range(size)]


def crossings(times, values, level, rising=True):
    """Times at which the trace passes the level in one direction, by linear interpolation."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def threshold(levels, outputs, half):
    """Membrane level at which the first stage trips on an upward sweep: vout through half the supply."""
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError("the threshold sweep does not rise")
    found = crossings(levels, outputs, half)
    if not found:
        raise ValueError("vout never crosses half the supply in the threshold sweep")
    return found[0]


def read_threshold(folder, half):
    """Threshold from the fine sweep's record."""
    levels, outputs = read_trace(f"{folder}/threshold.dat", 1)
    return threshold(levels, outputs, half)


def firing(times, kick, membrane, vthr, half):
    """Steady period and dead time from the third spike after release: period from the second kick to
    the third, dead time from the membrane crossing the threshold before the third kick to the end of
    its reset (the kick falling)."""
    rises = crossings(times, kick, half)
    falls = crossings(times, kick, half, rising=False)
    if len(rises) < 3 or len(falls) < 3:
        raise ValueError(f"{len(rises)} kicks in the firing run, 3 needed")
    period = rises[2] - rises[1]
    ups = [time for time in crossings(times, membrane, vthr) if rises[1] < time < rises[2]]
    if not ups:
        raise ValueError("the membrane does not cross its threshold between the second and third kick")
    ends = [time for time in falls if time > rises[2]]
    if not ends:
        raise ValueError("the third reset does not end within the run")
    return period, ends[0] - ups[-1], rises[1] - rises[0]


def logit_fit(times, ratios, start):
    """Logistic approach of the mirror output after selection: ratio = 1 / (1 + exp(-(t - t_half) / tau)).
    The fit takes the points from 2% to 99.7% of the final value, where the logit is well defined."""
    xs, ys = [], []
    for time, ratio in zip(times, ratios):
        if time > start and 0.02 < ratio < 1 - BAND:
            xs.append(time - start)
            ys.append(math.log(ratio / (1 - ratio)))
    if len(xs) < 10:
        raise ValueError(f"{len(xs)} points of the settling lie between 2% and 99.7%")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    if slope <= 0:
        raise ValueError("the mirror output does not rise toward its final value")
    tau = 1 / slope
    return tau, mean_x - mean_y * tau


def settle_time(times, ratios, start):
    """Time after selection from which the mirror output stays within 0.3% of its final value."""
    last_outside = None
    for time, ratio in zip(times, ratios):
        if time >= start and abs(ratio - 1) > BAND:
            last_outside = time
    if last_outside is None:
        return 0.0
    if last_outside >= times[-1]:
        raise ValueError("the mirror output is not within 0.3% of its final value by the end of the run")
    return last_outside - start


def instance(points, firing, vdd, settled):
    """Parameters of a pixel from its two decks' folders, in nA, ns and fC."""
    from pixel_deck import LOW, DARK, FIRE, SETTLE_START
    currents, membrane, indices = read_trace(f"{points}/gains.dat", 2)
    try:
        measured = chain_points(currents, membrane, indices)
    except ValueError as problem:
        raise ValueError(f"{points}/gains.dat: {problem}") from None
    dark, leak, residual = dark_and_leak(*zip(*measured.values()))
    slopes = chain_gains({code: slope for code, (slope, _) in measured.items()})

    vthr = read_threshold(points, vdd / 2)

    steps, selecting = read_trace(f"{points}/reference.dat", 1)
    if len(steps) < 2 or steps[0] != 0.0 or steps[-1] != 1.0:
        raise ValueError(f"{points}/reference.dat: the selection sweep does not run from 0 to 1")
    unselected, selected = selecting[0], selecting[-1]
    i_ref = (selected - unselected) / slopes[16]

    fired_vthr, period, dead = firing_only(firing, vdd)
    # the same netlist and seed must give the same mismatch draw in both decks, which the threshold shows
    if abs(fired_vthr - vthr * 1e3) > 0.5:
        raise ValueError(f"{firing}: threshold {fired_vthr:.2f} mV against {vthr * 1e3:.2f} mV of {points}")
    current = slopes[16] * (FIRE + dark) - leak
    figures = {
        "gain": list(slopes),
        "i_fire_na": current * 1e9,
        "i_dark_na": dark * 1e9,
        "i_leak_na": leak * 1e9,
        "offset_residual_pa": residual * 1e12,
        "vthr_mv": vthr * 1e3,
        "i_ref_na": i_ref * 1e9,
        "period_ns": period,
        "t_dead_ns": dead,
        "q_fc": current * (period - dead) * 1e6,
    }

    if settled:
        times, output = read_trace(f"{points}/settle.dat", 1)
        # the settled output is the selected one less the 1 nA that the selection was measured at
        final_output = selected - slopes[16] * (LOW - DARK)
        ratios = [value / final_output for value in output]
        tau, half = logit_fit(times, ratios, SETTLE_START)
        final = i_ref + DARK + dark
        figures.update({
            "settle_us": settle_time(times, ratios, SETTLE_START) * 1e6,
            "settle_tau_us": tau * 1e6,
            "settle_half_us": half * 1e6,
            "q_pd_fc": tau * final * 1e15,
            "i_pd_start_na": final / (1 + math.exp(half / tau)) * 1e9,
        })
    return figures


def firing_only(folder, vdd):
    """Threshold, steady period and dead time of a firing run without the operating points."""
    vthr = read_threshold(folder, vdd / 2)
    times, kick, membrane = read_trace(f"{folder}/fire.dat", 2)
    period, dead, _ = firing(times, kick, membrane, vthr, vdd / 2)
    return vthr * 1e3, period * 1e9, dead * 1e9


def rate_law(points):
    """Dead time against the membrane current, t = rest + k / sqrt(i), by least squares; returns k in
    ns sqrt(nA)."""
    xs = [1 / math.sqrt(current) for current, _ in points]
    ys = [dead for _, dead in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise ValueError("the dead-time runs share one membrane current")
    return sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
