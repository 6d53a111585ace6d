"""ENC of the integrating channel: output noise over 1 kHz to 10 MHz referred through the measured gain."""

import re
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dunlin import channel, measure, trim  # noqa: E402

BLOCKS = {"xcsa": "csa", "xzp": "zp", "xdeb": "deboost", "xrst": "reset", "xbias": "bias", "xtest": "test"}


def main():
    session = channel.charge_session("noise")
    code, _ = trim.search(lambda trial: channel.residue(session, trial))
    step, _ = channel.hit(session, code)
    gain = step / channel.FULL_SCALE_C

    # Integrating state, held by the scaffolding; the detector's source carries the AC stimulus
    session.load(channel.deck("Dunlin noise", f".param rst=0 code={code}\nidet det 0 dc 0 ac 1", top="core"))
    channel.check_operating_point(session)
    session.command("noise v(out) idet dec 20 1k 10meg")
    total = session.value("onoise_total")

    # Contributions by block, added in power
    groups = defaultdict(float)
    for line in session.command("display"):
        name = re.match(r"\s*(onoise_\S+)\s*:", line)
        if name and name[1] != "onoise_total":
            owner = next((label for prefix, label in BLOCKS.items() if f".{prefix}." in name[1] or name[1].startswith(f"onoise_{prefix}")), None)
            groups[owner or "bench"] += session.value(name[1]) ** 2
    figures = {"code": code, "gain_mv_per_fc": gain * 1e-12, "onoise_uv": total * 1e6, "enc_e": measure.enc_electrons(total, gain)}
    figures |= {f"enc_{label}_e": measure.enc_electrons(value ** 0.5, gain) for label, value in sorted(groups.items()) if value > 0}
    channel.report(**figures)


if __name__ == "__main__":
    main()
