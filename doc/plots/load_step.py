# Load step plot

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waveforms

OUTPUT = waveforms.ROOT / "doc" / "load_step.png"
ADDED = ["set wr_singlescale", "set wr_vecnames", "wrdata load_step.txt v(VOUT)"]

# Each edge's own figures, from the bench's measures
EDGE_FIGURES = [
    "let exc_up_mv = 1000 * exc_up",
    "let exc_down_mv = 1000 * exc_down",
    "let settle_up_us = (t_up - 200.1u) * 1e6",
    "let settle_down_us = (t_down - 400.1u) * 1e6",
    'echo "exc_up_mv = $&exc_up_mv"',
    'echo "exc_down_mv = $&exc_down_mv"',
    'echo "settle_up_us = $&settle_up_us"',
    'echo "settle_down_us = $&settle_down_us"',
]
FIGURES = ["excursion_mv", "settle_us", "v_light", "v_heavy", "exc_up_mv", "exc_down_mv", "settle_up_us",
           "settle_down_us"]

# Windows around the two edges of the bench's load, in us
EDGES = [(200.0, "1 to 50 uA at 200 us"), (400.0, "50 to 1 uA at 400 us")]
BEFORE_US = 10.0
AFTER_US = 90.0


def body():
    out = waveforms.simulate("load_step")
    folder = waveforms.run_folder(out, "load_step", waveforms.CORNER)
    log = waveforms.rerun(folder, [(r"^tran ", ADDED), (r'^echo "settle_us', EDGE_FIGURES)])

    # Collect the bench's own figures
    shown = {name: waveforms.figure(log, name) for name in FIGURES}
    waves = waveforms.read_table(folder / "load_step.txt", ["time", "v(VOUT)"])
    time_us = waves["time"] * 1e6
    waveforms.say(f"read {len(time_us)} points from {folder.name}/load_step.txt")

    # Draw one panel per edge on a common voltage scale
    figure, axes = plt.subplots(1, 2, figsize=(6, 3.5), sharey=True)
    for axis, (edge_us, title) in zip(axes, EDGES):
        window = (time_us >= edge_us - BEFORE_US) & (time_us <= edge_us + AFTER_US)
        axis.plot(time_us[window], waves["v(VOUT)"][window], color="tab:blue")
        axis.set_xlim(edge_us - BEFORE_US, edge_us + AFTER_US)
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("time (us)", fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("VOUT (V)", fontsize=8)
    figure.tight_layout(pad=0.4)
    figure.savefig(OUTPUT, dpi=100)
    plt.close(figure)

    waveforms.say(f"wrote {waveforms.show(OUTPUT)} from {waveforms.show(folder)}/plot.sp")
    waveforms.say(f"VOUT {shown['v_light']:.4f} V at 1 uA and {shown['v_heavy']:.4f} V at 50 uA")
    waveforms.say(f"1 to 50 uA: excursion {shown['exc_up_mv']:.1f} mV, back within 10 mV in "
                  f"{shown['settle_up_us']:.1f} us")
    waveforms.say(f"50 to 1 uA: excursion {shown['exc_down_mv']:.1f} mV, back within 10 mV in "
                  f"{shown['settle_down_us']:.1f} us")
    waveforms.say(f"worse edge: excursion {shown['excursion_mv']:.1f} mV, settling {shown['settle_us']:.1f} us")


if __name__ == "__main__":
    waveforms.main(body)
