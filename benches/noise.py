"""ENC of the integrating channel: output noise over 1 kHz to 10 MHz referred through the measured gain."""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import channel, measure, trim  # noqa: E402
from dunlin.ngspice import read_ascii_raw  # noqa: E402

BLOCKS = ("xcsa", "xzp", "xdeb", "xrst", "xbias", "xtest")


def integrated_noise(session):
    """Each noise source's integrated output noise (V rms) from the noise2 plot."""
    path = channel.folder() / "noise_integrated.raw"
    session.command("set filetype=ascii")
    session.command(f"write {path}")
    return read_ascii_raw(path)


def main():
    session = channel.charge_session("noise")
    code, _ = trim.search(lambda trial: channel.criterion(session, trial))
    step, _ = channel.hit(session, code)
    gain = step / channel.FULL_SCALE_C

    # Integrating state, held by the scaffolding and seeded by the core's power-up; the detector's
    # source carries the AC stimulus.
    # The large summary interval makes ngspice keep each source's integrated noise without printing it.
    body = f".param rst=0 code={code}\nidet det 0 dc 0 ac 1"
    session.load(channel.deck("Dunlin power-up of the core in reset", body, top="core"))
    nodesets = channel.power_up_nodesets(session)
    session.load(channel.deck("Dunlin noise", f"{body}\n{nodesets}", top="core"))
    channel.check_operating_point(session)
    session.command("noise v(out) idet dec 20 1k 10meg 100000")
    total = session.value("onoise_total")

    # Each device's total, added in power by block
    sources = integrated_noise(session)
    # A device's total has no other name as its prefix; its parts (flicker, channel, gate) do
    named = {name[len("onoise_total_"):]: value for name, value in sources.items() if re.match(r"onoise_total_\w\.", name)}
    devices = {name: value for name, value in named.items() if not any(name.startswith(other + "_") for other in named)}
    blocks = defaultdict(float)
    for device, value in devices.items():
        owner = next((block for block in BLOCKS if f".xdut.{block}." in f".{device[2:]}"), "bench")
        blocks[owner] += value ** 2
    figures = {"code": code, "gain_mv_per_fc": gain * 1e-12, "onoise_uv": total * 1e6, "enc_e": measure.enc_electrons(total, gain)}
    figures |= {f"enc_{block[1:] if block != 'bench' else block}_e": measure.enc_electrons(value ** 0.5, gain) for block, value in sorted(blocks.items()) if value > 0}
    for device, value in sorted(devices.items(), key=lambda item: -item[1])[:8]:
        figures["enc_" + re.sub(r"\W", "_", device.split(".", 2)[-1]) + "_e"] = measure.enc_electrons(value, gain)
    channel.report(**figures)


if __name__ == "__main__":
    main()
