"""A stand-in for the trials of censize ring: figures worked out from the point of the search space alone, so
that the search, its journal and its resumption run in a second. Wide cores draw more and run faster, a long
mirror fails, and the start-up misses when the keeper is narrow."""

from censize.ring import search

# a start point of the ring's search space
START = {"core_p": 1.0, "core_n": 1.0, "mirror_l_um": 0.3, "mirror_ratio": 2.0, "finger_um": 7.4,
         "keeper_p": 1.0, "keeper_n_l_um": 0.5, "buffer": 1.0, "unit_w_um": 0.3, "unit_l_um": 0.22,
         "top": 1.0, "bottom": 0.8}


class Stop(Exception):
    pass


class Case:
    def __init__(self, stop_at=None):
        self.calls = []
        self.stop_at = stop_at

    def __call__(self, params, place):
        self.calls.append(dict(params))
        if self.stop_at is not None and len(self.calls) == self.stop_at:
            raise Stop("stopped while a trial ran")
        if params["mirror_l_um"] == 0.5:
            raise search.SearchError("ngspice printed no figure")
        core = (params["core_p"] + params["core_n"]) / 2
        running = 30 + 30 * core + 5 * params["buffer"]
        startup = 9.0 if params["keeper_p"] < 0.95 else 5.0
        return search.Figures(
            f_top_ghz=1.0 + 0.3 * core, f_bottom_ghz={"ff_m25": 0.85}, headroom_mv={"ss_m25": 5.0, "ss_75": 5.0},
            bank_steps_pct=[0.9] * 7,
            startup={corner: {"period_err_ps": startup, "advance_ps": 9.0} for corner in search.STARTUP_CORNERS},
            keeper_area_um2={"mkeep": 0.13 * params["keeper_p"], "mkeepn": 0.3 * params["keeper_n_l_um"]},
            sigma_f_pct=1.5, half_range_pct=12.0,
            currents_ua={"tt_27": {"idd_ua": running, "idd_off_ua": running - 8},
                         "ss_m25": {"idd_ua": running + 4, "idd_off_ua": running - 4}},
            area_um2=100 * core)
