"""nyacol row sequence for bench-driven runs

The control waveforms that the sequencer gives, as PWL sources, for benches that keep the logic out of the
run (FPN and power). Phase lengths match nyacol_ctrl. Edges follow each clock edge by 1 ns, as a register's
output would, and take 1 ns.
"""

from nyacol_measure import LSB, PERIOD, SYNC_LATENCY, V_START, WINDOW_LENGTH

SELECT = 10
RESET_RAMP = 10
SETTLE_RUN = 32
PIXEL_RESET = 15
PIXEL_SETTLE = 10
CDS = 2
FULL_LENGTH = 512 + SYNC_LATENCY
EDGE = 1e-9


class Row:
    """The phase boundaries of one row, in clock periods from its first edge."""

    def __init__(self, first_edge, window=True, row=0, length=None, one_conversion=False):
        self.first_edge, self.row, self.one_conversion = first_edge, row, one_conversion
        self.length = length or (WINDOW_LENGTH if window else FULL_LENGTH)
        length = self.length
        self.signal_start = SELECT
        # Run a MODE = 1 row: one conversion, then CDS
        if one_conversion:
            self.cds = SELECT + length
            self.end = self.cds + CDS
            return
        self.run_reset = SELECT + length
        self.run_to_level = self.run_reset + RESET_RAMP
        self.pixel_reset = self.run_to_level + SETTLE_RUN
        self.pixel_settle = self.pixel_reset + PIXEL_RESET
        self.level_reset = self.pixel_settle + PIXEL_SETTLE
        self.reset_start = self.level_reset + RESET_RAMP
        self.cds = self.reset_start + length
        self.end = self.cds + CDS

    def time(self, periods):
        return self.first_edge + periods * PERIOD


class Waveform:
    """A logic level as PWL points: low until told otherwise."""

    def __init__(self):
        self.points = [(0.0, 0)]

    def set(self, when, level):
        if self.points[-1][1] != level:
            if when <= self.points[-1][0] + EDGE:
                raise ValueError(f"edges at {when} s crowd the one before")
            self.points += [(when, self.points[-1][1]), (when + EDGE, level)]

    def pwl(self, high):
        return "pwl(" + " ".join(f"{time:.10g} {high if level else 0}" for time, level in self.points) + ")"


class Analog:
    """A tester level as PWL points, changing over 50 ns."""

    def __init__(self, level):
        self.points = [(0.0, level)]

    def set(self, when, level):
        if abs(self.points[-1][1] - level) > 1e-12:
            self.points += [(when, self.points[-1][1]), (when + 50e-9, level)]

    def pwl(self):
        return "pwl(" + " ".join(f"{time:.10g} {level:.6f}" for time, level in self.points) + ")"


class Sequence:
    """Every control of the macro over a list of rows, and the tester's VRAMP."""

    def __init__(self):
        self.select = [Waveform() for _ in range(16)]
        self.row_reset = Waveform()
        # Start idle: the ramp reset to the tester's V_START
        self.ramp_reset = Waveform()
        self.ramp_reset.points = [(0.0, 1)]
        self.ramp_hold = Waveform()
        self.vramp = Analog(V_START)

    def row(self, row, win_signal=0, win_reset=0, start=V_START, reset_level=None, signal_level=V_START):
        """A whole row, as the sequencer runs it (window mode when the row's length is the window's). signal_level
        and start are the tester's VRAMP levels for the signal and the reset conversion, V_START in use.
        reset_level is its level through the pixel reset, start unless given (0.22 V in the trim's full row).
        VRAMP returns to V_START as the row ends."""
        edge = lambda periods: row.time(periods) + EDGE
        self.vramp.set(row.time(0), signal_level - win_signal * LSB)
        self.select[row.row].set(edge(0), 1)
        self.ramp_reset.set(edge(0), 1)
        self.ramp_hold.set(edge(0), 0)
        self.ramp_reset.set(edge(row.signal_start), 0)
        self.vramp.set(row.time(row.run_reset), start if reset_level is None else reset_level)
        self.ramp_reset.set(edge(row.run_reset), 1)
        self.ramp_reset.set(edge(row.run_to_level), 0)
        self.ramp_hold.set(edge(row.pixel_reset), 1)
        self.row_reset.set(edge(row.pixel_reset), 1)
        self.row_reset.set(edge(row.pixel_settle), 0)
        self.vramp.set(row.time(row.level_reset), start - win_reset * LSB)
        self.ramp_hold.set(edge(row.level_reset), 0)
        self.ramp_reset.set(edge(row.level_reset), 1)
        self.ramp_reset.set(edge(row.reset_start), 0)
        self.ramp_hold.set(edge(row.cds), 1)
        self.select[row.row].set(edge(row.end), 0)
        self.idle(row)

    def idle(self, row):
        """The sequencer's idle state after a row: the ramp reset, not held, and VRAMP back at V_START."""
        self.ramp_hold.set(row.time(row.end) + EDGE, 0)
        self.ramp_reset.set(row.time(row.end) + EDGE, 1)
        self.vramp.set(row.time(row.end), V_START)

    def one_conversion(self, row, start=V_START):
        """A MODE = 1 row, as the sequencer runs it: the ramp reset to start, one conversion, and no pixel reset."""
        edge = lambda periods: row.time(periods) + EDGE
        self.vramp.set(row.time(0), start)
        self.select[row.row].set(edge(0), 1)
        self.ramp_reset.set(edge(0), 1)
        self.ramp_hold.set(edge(0), 0)
        self.ramp_reset.set(edge(row.signal_start), 0)
        self.ramp_hold.set(edge(row.cds), 1)
        self.select[row.row].set(edge(row.end), 0)
        self.idle(row)

    def pre_reset(self, row, first_edge):
        """The reset half of a row before exposure: the ramp reset to V_START, run 32 counts to the reset level and
        held, then rr. It stands in for the previous frame's row and leaves the pixel where that row would."""
        time = lambda periods: first_edge + periods * PERIOD + EDGE
        run_end = RESET_RAMP + SETTLE_RUN
        reset_end = run_end + PIXEL_RESET
        self.vramp.set(first_edge, V_START)
        self.select[row].set(time(0), 1)
        self.ramp_reset.set(time(0), 1)
        self.ramp_hold.set(time(0), 0)
        self.ramp_reset.set(time(RESET_RAMP), 0)
        self.ramp_hold.set(time(run_end), 1)
        self.row_reset.set(time(run_end), 1)
        self.row_reset.set(time(reset_end), 0)
        self.select[row].set(time(reset_end + PIXEL_SETTLE), 0)
        self.ramp_hold.set(time(reset_end + PIXEL_SETTLE), 0)
        self.ramp_reset.set(time(reset_end + PIXEL_SETTLE), 1)
        return first_edge + (reset_end + PIXEL_SETTLE + 1) * PERIOD

    def selected_at_start(self, row, first_edge, periods):
        """The row selected with its line held at V_START by a ramp reset, for a reading of its photodiode with
        M_AMP off. Returns the first clock edge after it."""
        time = lambda count: first_edge + count * PERIOD + EDGE
        self.vramp.set(first_edge, V_START)
        self.select[row].set(time(0), 1)
        self.ramp_reset.set(time(0), 1)
        self.ramp_hold.set(time(0), 0)
        self.select[row].set(time(periods), 0)
        return first_edge + (periods + 1) * PERIOD

    def sources(self, high="{vdd}"):
        """SPICE source lines that drive the macro's control pins through 1 kOhm, and VRAMP through 5 kOhm."""
        lines = []
        for index in range(16):
            lines += [f"vsel{index} sel{index}_source 0 {self.select[index].pwl(high)}", f"rsel{index} sel{index}_source sel{index} 1k"]
        lines += [f"vrow_reset row_reset_source 0 {self.row_reset.pwl(high)}", "rrow_reset row_reset_source row_reset 1k",
                  f"vramp_reset ramp_reset_source 0 {self.ramp_reset.pwl(high)}", "rramp_reset ramp_reset_source ramp_reset 1k",
                  f"vramp_hold ramp_hold_source 0 {self.ramp_hold.pwl(high)}", "rramp_hold ramp_hold_source ramp_hold 1k",
                  f"vramp_pad vramp_source 0 {self.vramp.pwl()}", "rramp_pad vramp_source vramp 5k"]
        return lines
