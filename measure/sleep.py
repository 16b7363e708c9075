#!/usr/bin/env python3
# Power-down figures of one data state

from measure import checker, figures, hostlog, waves


def measure(argv):
    folder = figures.run_folder(argv)
    print(f"reading {folder}")
    log = hostlog.load(folder)
    data = waves.read_raw(folder / "sleep.raw")
    if log.wakes or log.reads or log.writes:
        raise figures.FigureError("the sleep program left power-down")

    # Average after the operating point has settled, as on the checker's first hold
    start, stop = checker.HOLD_SETTLE, log.end - checker.HOLD_MARGIN
    if stop - start < 20e-9:
        raise figures.FigureError(f"the hold leaves only {(stop - start) * 1e9:.1f} ns to average")
    figures.report("pd_current_ua", figures.supply_current(data, start, stop), 1e6)
    figures.report("pd_wbl_mv", data.mean("v(xdut.xcol0.wbl)", start, stop), 1e3)
    figures.report("pd_wdata_mv", data.mean("v(wdata0)", start, stop), 1e3)
    figures.report("pd_vgnd_mv", data.mean("v(xdut.vgnd)", start, stop), 1e3)
    figures.report("pd_vgnd_drift_mv", abs(data.at("v(xdut.vgnd)", stop) - data.at("v(xdut.vgnd)", start)), 1e3)


if __name__ == "__main__":
    figures.main(measure)
