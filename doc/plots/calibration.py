# Calibration sequence plot

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waveforms

OUTPUT = waveforms.ROOT / "doc" / "calibration.png"

# Trace of the trim code and the two logic edges, measured by ngspice
# The code is read from the DAC switch drivers against VIN/2, as the bench reads the final code.
ADDED = [
    "let half = 0.5 * v(VIN)",
    "let code_trace = (v(T0) gt half) + 2 * (v(T1) gt half) + 4 * (v(T2) gt half)"
    " + 8 * (v(T3) gt half) + 16 * (v(T4) gt half) + 32 * (v(T5) gt half)",
    "let cal_level = v(CAL) - half",
    "let done_level = v(DONE) - half",
    "meas tran cal_fall when cal_level=0 fall=1 from=60u",
    "meas tran done_rise when done_level=0 rise=1 from=60u",
    "meas tran vout_search avg v(VOUT) from=200u to=300u",
    "meas tran vout_peak max v(VOUT) from=300u to=650u",
    "let done_us = done_rise * 1e6",
    "let cal_us = cal_fall * 1e6",
    'echo "done_us = $&done_us"',
    'echo "cal_us = $&cal_us"',
    'echo "vout_search_v = $&vout_search"',
    'echo "vout_peak_v = $&vout_peak"',
    "set wr_singlescale",
    "set wr_vecnames",
    "wrdata calibration.txt v(VIN) v(VOUT) v(CAL) v(DONE) code_trace",
]
FIGURES = ["startup_us", "vout_error_mv", "done_us", "cal_us", "vout_search_v", "vout_peak_v"]


def body():
    out = waveforms.simulate("calibration")
    folder = waveforms.run_folder(out, "calibration", waveforms.CORNER)
    log = waveforms.rerun(folder, [(r"^tran ", ADDED)])

    # Collect the bench's own figures and the two edges
    shown = {name: waveforms.figure(log, name) for name in FIGURES}
    code = waveforms.figure(log, "final trim code")
    waves = waveforms.read_table(folder / "calibration.txt", ["time", "v(VIN)", "v(VOUT)", "v(CAL)", "v(DONE)",
                                                               "code_trace"])
    time_us = waves["time"] * 1e6
    waveforms.say(f"read {len(time_us)} points from {folder.name}/calibration.txt")

    # Draw supply and output, logic levels and trim code
    figure, axes = plt.subplots(3, 1, figsize=(6, 3.5), sharex=True, gridspec_kw={"height_ratios": [2, 1, 1.3]})
    axes[0].plot(time_us, waves["v(VIN)"], label="VIN", color="tab:gray")
    axes[0].plot(time_us, waves["v(VOUT)"], label="VOUT", color="tab:blue")
    axes[0].set_ylabel("V")
    axes[0].set_ylim(0, 2.1)
    axes[0].legend(loc="lower right", fontsize=7, ncol=2)
    axes[1].plot(time_us, waves["v(CAL)"], label="CAL", color="tab:orange")
    axes[1].plot(time_us, waves["v(DONE)"], label="DONE", color="tab:green")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="center right", fontsize=7, ncol=2)
    axes[2].step(time_us, waves["code_trace"], where="post", color="tab:purple")
    axes[2].set_ylabel("TRIM")
    axes[2].set_ylim(-4, 68)
    axes[2].set_yticks([0, 32, 63])
    axes[2].set_xlabel("time (us)")
    axes[2].set_xlim(0, time_us[-1])
    for axis in axes:
        axis.axvline(shown["done_us"], color="black", linewidth=0.6, linestyle=":")
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.yaxis.label.set_size(8)
    axes[2].xaxis.label.set_size(8)
    figure.tight_layout(pad=0.4, h_pad=0.3)
    figure.savefig(OUTPUT, dpi=100)
    plt.close(figure)

    waveforms.say(f"wrote {waveforms.show(OUTPUT)} from {waveforms.show(folder)}/plot.sp")
    waveforms.say(f"CAL falls at {shown['cal_us']:.1f} us and DONE rises at {shown['done_us']:.1f} us")
    waveforms.say(f"VOUT averages {shown['vout_search_v']:.3f} V from 200 us to 300 us, during the search")
    waveforms.say(f"VOUT peaks at {shown['vout_peak_v']:.3f} V after the hand-over")
    waveforms.say(f"final trim code {code:.0f}, start-up {shown['startup_us']:.1f} us after the ramp, "
                  f"output error {shown['vout_error_mv']:.2f} mV")


if __name__ == "__main__":
    waveforms.main(body)
