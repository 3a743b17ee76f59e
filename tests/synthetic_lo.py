import characterise

BITS = characterise.BITS
LSB = 10e-9
BASE = 20e-6
TRIPS = {"trip_low_v": 0.3, "trip_high_v": 0.8, "window_low_v": 0.31, "window_high_v": 0.79}


def nominal_weights(scale=1.0):
    return [scale * LSB * 2 ** bit for bit in range(BITS)]


class Circuit:
    """Ramp currents that follow a known function of a known array total, in each direction."""

    def __init__(self, weights=None, powers=(0.0, 0.0, 0.0), discharge_scale=1.0, discharge_powers=None,
                 extra=None):
        self.weights = weights or nominal_weights()
        self.powers = {"charge": powers, "discharge": discharge_powers or powers}
        self.scale = {"charge": 1.0, "discharge": discharge_scale}
        # a shape outside the model's powers: extra(total) is added to the charge current's shape
        self.extra = extra

    def current(self, direction, code):
        base = self.scale[direction] * BASE
        total = self.scale[direction] * sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)
        shape = characterise.shape(total / base, self.powers[direction])
        if self.extra and direction == "charge":
            shape += self.extra(total / base)
        return base * shape

    def inverse_lines(self, codes=characterise.FIT_CODES):
        lines = []
        for direction in characterise.DIRECTIONS:
            for code in codes:
                lines.append(f"inverse {direction} {code} = {1 / self.current(direction, code):.12e}")
            lines.append(f"inverse {direction} window = {1 / self.current(direction, characterise.DELAY_CODES[0]):.12e}")
        return "\n".join(lines)

    def inverses(self, codes=characterise.FIT_CODES):
        return characterise.read_inverses(self.inverse_lines(codes), codes)

    def period(self, code, cap=2e-12, overshoot=0.01, delay=3e-9):
        swing = TRIPS["trip_high_v"] - TRIPS["trip_low_v"]
        return sum(cap * (swing + overshoot) / self.current(direction, code) + delay
                   for direction in characterise.DIRECTIONS)

    def ramps(self, cap=2e-12, overshoot=0.01, delay=3e-9):
        window = TRIPS["window_high_v"] - TRIPS["window_low_v"]
        first = characterise.DELAY_CODES[0]
        result = {}
        for code in characterise.DELAY_CODES:
            result[code] = {"period_s": self.period(code, cap, overshoot, delay), "first_edge_s": 1e-7,
                            "window_rise_s": cap * window / self.current("charge", first),
                            "window_fall_s": cap * window / self.current("discharge", first)}
        return result
