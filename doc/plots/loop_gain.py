# Loop gain plot

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waveforms

OUTPUT = waveforms.ROOT / "doc" / "loop_gain.png"
LOADS = [("tt_1v80_27C_iload_1e-06", "1 uA", "tab:blue"), ("tt_1v80_27C_iload_5e-05", "50 uA", "tab:red")]

# Code 32 alone, with its gain and phase written out
EDITS = [
    (r"^foreach code ", ["replace", "foreach code 32"]),
    (r"^\s*let phase_deg ", ["  set wr_singlescale", "  set wr_vecnames", "  wrdata loop_gain.txt gain_db phase_deg"]),
]


def body():
    out = waveforms.simulate("loop")
    curves = []
    for name, label, colour in LOADS:
        folder = waveforms.run_folder(out, "loop", name)
        log = waveforms.rerun(folder, EDITS)
        margin = waveforms.figure(log, "pm_deg")
        unity_hz = waveforms.figure(log, "f_unity")
        waves = waveforms.read_table(folder / "loop_gain.txt", ["frequency", "gain_db", "phase_deg"])
        waveforms.say(f"{label}: read {len(waves['frequency'])} points from {folder.name}/loop_gain.txt")
        curves.append((label, colour, waves, margin, unity_hz, folder))

    # Draw gain above phase
    figure, axes = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True)
    for label, colour, waves, margin, unity_hz, _ in curves:
        axes[0].semilogx(waves["frequency"], waves["gain_db"], color=colour, label=f"{label}, {margin:.1f} deg")
        axes[1].semilogx(waves["frequency"], waves["phase_deg"], color=colour)
        axes[0].axvline(unity_hz, color=colour, linewidth=0.6, linestyle=":")
        axes[1].axvline(unity_hz, color=colour, linewidth=0.6, linestyle=":")
    axes[0].axhline(0, color="black", linewidth=0.6)
    axes[1].axhline(-180, color="black", linewidth=0.6)
    axes[0].set_ylabel("gain (dB)", fontsize=8)
    axes[1].set_ylabel("phase (deg)", fontsize=8)
    axes[1].set_xlabel("frequency (Hz)", fontsize=8)
    axes[0].legend(loc="upper right", fontsize=7, title="load, phase margin", title_fontsize=7)
    axes[1].set_xlim(curves[0][2]["frequency"][0], curves[0][2]["frequency"][-1])
    for axis in axes:
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.tight_layout(pad=0.4, h_pad=0.3)
    figure.savefig(OUTPUT, dpi=100)
    plt.close(figure)

    waveforms.say(f"wrote {waveforms.show(OUTPUT)}")
    for label, _, _, margin, unity_hz, folder in curves:
        waveforms.say(f"{label}, code 32: phase margin {margin:.1f} deg at {unity_hz / 1e3:.1f} kHz "
                      f"({waveforms.show(folder)}/plot.sp)")


if __name__ == "__main__":
    waveforms.main(body)
