"""The gm/ID tables of the ring's devices at tt_27 against second runs of the same device, one point each."""

from pathlib import Path

from censize import lut

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build/lut"
RUNS = ROOT / "build/lut/checks"


def table(device):
    try:
        return lut.Table.open(device, "mos_tt", 27, FOLDER)
    except lut.LutError:
        lut.build(device, "mos_tt", 27, FOLDER)
        return lut.Table.open(device, "mos_tt", 27, FOLDER)


def main():
    print(f"{'device':<14}{'figure':<10}{'L um':>6}{'VGS V':>7}{'table':>11}{'second run':>12}{'ratio':>7}  second run")
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        data = table(device)
        weak = lut.weak_inversion(data, 1.0, 0.6, 1e-9)
        slope = lut.finite_gm(data, 0.13, 0.6, 0.6)
        ft = lut.ac_ft(data, 0.13, 0.6, 0.7, RUNS / device)
        gain = lut.ac_gain(data, 0.5, 0.6, 0.6, RUNS / device)
        cdd = lut.ac_cdd(data, 0.13, 0.6, 0.6, RUNS / device)
        vth = lut.extrapolated_vth(data, 1.0, 0.05)
        vdsat = lut.square_law_vdsat(data, 0.13, 0.6, 0.7)
        rows = (("gm/ID", 1.0, weak["vgs"], weak["gm_id"], weak["slope"], f"1/(n U_T), n = {weak['n']:.3f}"),
                ("gm uS", 0.13, 0.6, 1e6 * slope["gm"], 1e6 * slope["difference"], "central difference of ID"),
                ("fT GHz", 0.13, 0.7, 1e-9 * data.at("ft", 0.13, 0.6, 0.7), 1e-9 * ft, "AC current gain = 1"),
                ("gm/gds", 0.5, 0.6, data.at("gain", 0.5, 0.6, 0.6), gain["gain"],
                 f"AC common-source stage, VDS {gain['vds']:.4f} V"),
                ("cdd fF", 0.13, 0.6, 1e15 * data.at("cdd", 0.13, 0.6, 0.6), 1e15 * cdd, "AC drain current at 1 MHz"),
                ("vth V", 1.0, vth["vgs"], vth["vth"], vth["extrapolated"], "extrapolated from the largest gm, VDS 0.05 V"),
                ("vdsat V", 0.13, 0.7, vdsat["vdsat"], vdsat["square_law"], "2 ID / gm"))
        for figure, l_um, vgs, first, second, how in rows:
            print(f"{device:<14}{figure:<10}{l_um:>6g}{vgs:>7.3f}{first:>11.4g}{second:>12.4g}{second / first:>7.3f}  {how}")


if __name__ == "__main__":
    main()
