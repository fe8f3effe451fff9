# drain, gate and source of the output buffer and of the loads that match its input on d0 and d1, and
# the sizing file's entry of each
TERMINALS = {
    "mpo": ("ob", "d2", "vdd", "mpo"),
    "mno": ("ob", "d2", "vss", "mno"),
    "mpq": ("out", "ob", "vdd", "mpq"),
    "mnq": ("out", "ob", "vss", "mnq"),
    "mpx0": ("vdd", "d0", "vdd", "mpo"),
    "mnx0": ("vss", "d0", "vss", "mno"),
    "mpx1": ("vdd", "d1", "vdd", "mpo"),
    "mnx1": ("vss", "d1", "vss", "mno"),
}
