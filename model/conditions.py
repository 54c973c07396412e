"""Operating conditions that the lane stimulus and the model's budget both assume."""

# forwarded ck800 of the transmitting die
CK800_DUTY_ERROR = 5e-12
CK800_JITTER_RMS = 1e-12
CK800_JITTER_SEED = 7

# the two dies' supplies, each within this share of nominal
SUPPLY_TOLERANCE = 0.05

# aggressor sources: 48 ohm and a 0-100% edge of four steps of the lane's UI/32 grid
AGGRESSOR_EDGE = 4 * 625e-12 / 32
