# ==============================================================================================
# sense.py: sense margin of the critical column over dies: the split at SAE against the sense
# amplifier's own offset, on the same die (review F5, issue item 11)
# ==============================================================================================
# A command bench of the sign-off (signoff/erdon.toml, bench sense).  The control's read edges
# come from one run of the control on the array's loads at this corner (the model bench's
# deck); each die is then column 15 (the drawn column_core, extracted) on those edges with the
# header's mismatch on and its own seed (1 to 200).  In one ngspice run a die reads row 15 (it
# holds 1, so BLB falls) and then, with the latch nodes tied through a swept source and SAE
# held high, finds the latch's metastable differential: the offset a split must beat.  Room is
# the split on the latch nodes at SAE's 50 % point less the offset's size (the worse of the two
# reads).
# Prints the statistics of room over the dies; the row sense_margin holds room_mu_sigma to at
# least 6.
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model as mb  # noqa: E402  (the model bench's deck writers and its ngspice runner)

DIES = 200              # one die a run (a run of twenty copies took longer: its sweep)


def fail(msg):
    sys.exit(f"error: sense: {msg}")


def die_deck(e):
    """One read of row 15 on the control's edges, then the latch's offset by a DC sweep."""
    s = 5.0
    t_end = s + e["pchb_2"] + 5.0
    r20, r80 = s + e["sae_rise20"], s + e["sae_rise80"]
    dr = (r80 - r20) / 0.6 / 2
    a, b = (r20 + r80) / 2, s + e["sae_2"]
    sae = f"PWL(0 0 {a - dr:.4f}n 0 {a + dr:.4f}n {{vdd}} {b - 0.1:.4f}n {{vdd}} {b + 0.1:.4f}n 0)"
    wl = mb.window_pwl("WL15", "WL15", e, [s], None, None,
                       shape=("wl_rise20", "wl_rise80", "wl_fall80", "wl_fall20"))
    wls = " ".join("WL15" if i == 15 else "0" for i in range(16))
    sa = "xcc." + mb.col_node("xsa", "sa")
    sab = "xcc." + mb.col_node("xsa", "sab")
    return ["VDD VDD 0 {vdd}",
            mb.window_pwl("PC", "PCHB", e, [s], "pchb_1", "pchb_2"), wl,
            "* SAE through 1 ohm from its edges in the read, held high from VDD in the sweep",
            f"VSAEP SAEP 0 {sae}", "RSAEP SAEP SAE 1", "RSAEH SAE VDD 1e12",
            f"XCC {wls} BL BLB 0 0 PCHB SAE NBL Q VDD 0 VDD 0 0 0 0 column_core",
            "CQ Q 0 20f",
            "* the latch nodes tied through the swept source in the offset sweep only",
            f"RTIE {sa} XTIE 1e12", f"VOFF XTIE {sab} 0",
            f".ic v(xcc.{mb.col_node('xc15', 'q')})={{vdd}} "
            f"v(xcc.{mb.col_node('xc15', 'qb')})=0",
            ".csparam vddc = {vdd}", ".control", "set num_threads=1"] + mb.SIM + [
        f"save v(bl) v(blb) v(sae) v({sa}) v({sab}) v(q) i(voff)",
        f"tran 0.02n {t_end:.3f}n", "let vh = vddc / 2",
        "meas tran ts when v(sae)=$&vh rise=1",
        f"meas tran sa0 find v({sa}) at=ts", f"meas tran sb0 find v({sab}) at=ts",
        "meas tran bl0 find v(bl) at=ts", "meas tran bb0 find v(blb) at=ts",
        f"meas tran q1 find v(q) at={t_end - 0.5:.3f}n",
        "let split_mv = (sa0 - sb0) * 1000", "let bl_split_mv = (bl0 - bb0) * 1000",
        "let q_ok = q1 gt vh"] + mb.echo(["split_mv", "bl_split_mv", "q_ok"]) + [
        "* the offset: SAE high, the latch nodes tied through VOFF, no current through it",
        "alter RSAEP = 1e12", "alter RSAEH = 1e-3", "alter RTIE = 1",
        "dc VOFF -0.2 0.2 0.002", "meas dc off0 when i(voff)=0 cross=1",
        "let offset_mv = off0 * 1000"] + mb.echo(["offset_mv"]) + [".endc", ".end"]


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or "SIGNOFF_HEADER" not in os.environ or "SIGNOFF_NETLIST" not in os.environ:
        fail("run me through the sign-off tool (signoff sim ... sense)")
    e = mb.control_edges(work)
    deck = die_deck(e)
    rooms, splits, offsets, wrong = [], [], [], 0
    for seed in range(1, DIES + 1):
        name = f"die{seed}"
        text = mb.run(name, deck, work, f"sense margin, die {seed}",
                      header=mb.mismatch_header(work, seed))
        log = os.path.join(work, name + ".log")
        f = {n: mb.figure(text, n, log) for n in ("split_mv", "q_ok", "offset_mv")}
        wrong += f["q_ok"] < 0.5
        # row 15 holds 1: sa stays high, so the latch needs sa - sab above its offset; a read
        # of 0 splits the other way by about as much, so room takes the offset's size
        rooms.append(f["split_mv"] - abs(f["offset_mv"]))
        splits.append(f["split_mv"])
        offsets.append(f["offset_mv"])
        os.remove(os.path.join(work, f"header_seed{seed}.spice"))
    n = len(rooms)

    def stat(x):
        mu = sum(x) / n
        return mu, math.sqrt(sum((v - mu) ** 2 for v in x) / (n - 1))
    mu, sd = stat(rooms)
    smu, ssd = stat(splits)
    omu, osd = stat(offsets)
    print(f"dies = {n}")
    print(f"wrong_reads = {wrong}")
    print(f"split_mean_mv = {smu:.2f}")
    print(f"split_sigma_mv = {ssd:.2f}")
    print(f"offset_mean_mv = {omu:.2f}")
    print(f"offset_sigma_mv = {osd:.2f}")
    print(f"room_mean_mv = {mu:.2f}")
    print(f"room_sigma_mv = {sd:.2f}")
    print(f"room_min_mv = {min(rooms):.2f}")
    if not sd > 0:
        fail("room has no spread over the dies")
    print(f"room_mu_sigma = {mu / sd:.3f}")
    print(f"cpu_s = {sum(mb.CPU.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
