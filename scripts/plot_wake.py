import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from gusq.measure import load, rising_edge  # noqa: E402


def main(runs, picture):
    found = sorted(Path(runs).glob("tt_kick_1/wave.txt"))
    if not found:
        sys.exit(f"plot_wake: no wake run at tt with kick 1 under {runs}")
    waves = load(found[0])
    time = waves.time * 1e9
    ready = rising_edge(waves, "rdy", waves.signal("rdy").max() / 2) * 1e9

    figure, (whole, close) = plt.subplots(2, 1, figsize=(7, 5.5), constrained_layout=True)
    whole.plot(time, waves.signal("oip"), linewidth=0.3, label="OIP")
    whole.plot(time, waves.signal("en"), label="EN")
    whole.plot(time, waves.signal("rdy"), label="RDY")
    whole.set_xlabel("time (ns)")
    whole.set_ylabel("V")
    whole.set_title("gusq waking at tt, extracted core, kick into core I")
    whole.legend(loc="upper left", fontsize=8)

    window = (time > ready - 0.5) & (time < ready + 0.2)
    for name in ("oip", "oqp", "oin", "oqn"):
        close.plot(time[window], waves.signal(name)[window], label=name.upper())
    close.axvline(ready, color="grey", linestyle=":")
    close.set_xlabel("time (ns)")
    close.set_ylabel("V")
    close.set_title("outputs around ready")
    close.legend(loc="upper right", fontsize=8, ncol=4)

    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture, dpi=110)


if __name__ == "__main__":
    main(*sys.argv[1:])
