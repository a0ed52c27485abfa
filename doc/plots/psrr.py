# Supply rejection plot

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

import waveforms

OUTPUT = waveforms.ROOT / "doc" / "psrr.png"
CASE = "tt_1v80_27C_iload_5e-05"
STRETCH_DB = 30.0
STRETCH_HZ = 10e3
ADDED = ["let rejection_db = -vdb(VOUT)", "set wr_singlescale", "set wr_vecnames",
         "wrdata psrr.txt rejection_db"]


def body():
    out = waveforms.simulate("psrr")
    folder = waveforms.run_folder(out, "psrr", CASE)
    log = waveforms.rerun(folder, [(r"^ac ", ADDED)])
    rejection = waveforms.figure(log, "psrr_db")
    waves = waveforms.read_table(folder / "psrr.txt", ["frequency", "rejection_db"])
    waveforms.say(f"read {len(waves['frequency'])} points from {folder.name}/psrr.txt")

    # Draw the rejection with the stretch row's point
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.semilogx(waves["frequency"], waves["rejection_db"], color="tab:blue", label="VIN to VOUT, 50 uA")
    axis.plot([STRETCH_HZ], [STRETCH_DB], marker="o", color="tab:red", linestyle="none",
              label="stretch row, 30 dB at 10 kHz")
    axis.plot([STRETCH_HZ], [rejection], marker="x", color="black", linestyle="none",
              label=f"this run, {rejection:.1f} dB at 10 kHz")
    axis.set_xlim(waves["frequency"][0], waves["frequency"][-1])
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("supply rejection (dB)", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(loc="upper right", fontsize=7)
    figure.tight_layout(pad=0.4)
    figure.savefig(OUTPUT, dpi=100)
    plt.close(figure)

    waveforms.say(f"wrote {waveforms.show(OUTPUT)} from {waveforms.show(folder)}/plot.sp")
    waveforms.say(f"supply rejection {rejection:.2f} dB at 10 kHz, 50 uA")


if __name__ == "__main__":
    waveforms.main(body)
