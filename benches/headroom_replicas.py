#!/usr/bin/env python3
"""Write benches/headroom_replicas.spice and benches/headroom.ctl from the circuit files.

Each device that must stay saturated gets a replica at the top level of the headroom deck,
biased through voltage-controlled sources that copy its four terminal voltages. The replica
has the same model and size, so its Vds and Vdsat are those of the device, and they stay
readable by name when a block is simulated from its extracted layout, whose devices are
renumbered.
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# block: instance path from the deck's top level, and the devices that must stay saturated
BLOCKS = {
    "tia": (["xboard", "xchip", "xcore", "xtia"],
            ["xtail", "xpin", "xpcm", "xpcin", "xpccm", "xncin", "xnccm", "xnin", "xncm", "xntail",
             "xnout", "xpout"]),
    "fvf": (["xboard", "xchip", "xcore", "xfvf"],
            ["xtop", "xm1", "xmca", "xmcb", "xsy", "xsd", "xnp", "xm2a", "xm2b"]),
    "pga": (["xboard", "xchip", "xcore", "xpga"],
            ["xns", "xnr", "xtail", "xps", "xpr", "xncs", "xncr", "xpcs", "xpcr", "xnpb", "xppb",
             "xppbc", "xnpc", "xpnc"]),
    "s2d": (["xboard", "xchip", "xcore", "xs2d", "xota"],
            ["xnp", "xnn", "xpp", "xpn", "xnt", "xpc", "x2p", "x2n", "xlp", "xln", "xct1", "xct2",
             "xc1", "xc2", "xnb1", "xnv", "xup", "xun", "xdp", "xdn"]),
}

SOURCES = ["benches/board.spice", "circuits/jasecho.spice", "circuits/tia.spice", "circuits/fvf.spice",
           "circuits/pga.spice", "circuits/s2d.spice"]
DECK = "benches/headroom.sp"


def logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths: list[Path]) -> dict[str, dict]:
    """Ports and instance lines of every subcircuit in the files, by name."""
    subcircuits: dict[str, dict] = {}
    current = None
    for path in paths:
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = subcircuits.setdefault(words[1].lower(), {"ports": ports, "instances": {}})
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                current["instances"][keyword] = words
    return subcircuits


def split_instance(words: list[str]) -> tuple[list[str], str, list[str]]:
    """Nets, subcircuit name and parameters of an instance line."""
    positional = [word for word in words[1:] if "=" not in word]
    parameters = [word for word in words[1:] if "=" in word]
    return positional[:-1], positional[-1].lower(), parameters


def top_instance(deck: Path, name: str) -> list[str]:
    for line in logical_lines(deck.read_text()):
        words = line.split()
        if words[0].lower() == name:
            return words
    raise SystemExit(f"{deck}: no instance {name}")


def resolve(net: str, chain: list[tuple[str, list[str], dict]]) -> str:
    """Name of a net of the innermost subcircuit in chain as the deck's top level sees it.

    chain holds, outermost first, each instance's name, its nets and the subcircuit it calls.
    """
    net = net.lower()
    for depth in range(len(chain) - 1, -1, -1):
        if net == "0":
            return "0"
        _, nets, subcircuit = chain[depth]
        ports = [port.lower() for port in subcircuit["ports"]]
        if net not in ports:
            return ".".join(name for name, _, _ in chain[: depth + 1]) + "." + net
        net = nets[ports.index(net)].lower()
    return net


def render() -> tuple[str, str]:
    """Text of the replica netlist and of the control block that reads the margins."""
    subcircuits = read_subcircuits([ROOT / path for path in SOURCES])
    replicas = ["* Headroom replicas, written by benches/headroom_replicas.py; do not edit.", ""]
    control = ["* Headroom margins, written by benches/headroom_replicas.py; do not edit.", ".control"]
    names = []
    for block, (path, devices) in BLOCKS.items():
        nets, called, _ = split_instance(top_instance(ROOT / DECK, path[0]))
        chain = [(path[0], nets, subcircuits[called])]
        for instance in path[1:]:
            parent = chain[-1][2]
            if instance not in parent["instances"]:
                raise SystemExit(f"{chain[-1][0]}: no instance {instance}")
            nets, called, _ = split_instance(parent["instances"][instance])
            chain.append((instance, nets, subcircuits[called]))

        replicas.append(f"* {block}")
        cell = chain[-1][2]
        for device in devices:
            if device not in cell["instances"]:
                raise SystemExit(f"{block}: no device {device}")
            terminals, model, parameters = split_instance(cell["instances"][device])
            if not re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", model) or len(terminals) != 4:
                raise SystemExit(f"{block}.{device}: not a four-terminal kit MOSFET")
            stem = f"{block}_{device}"
            copies = []
            for terminal, net in zip("dgsb", terminals):
                copies.append(f"r{terminal}_{stem}")
                replicas.append(f"e{terminal}_{stem} r{terminal}_{stem} 0 {resolve(net, chain)} 0 1")
            replicas.append(f"xr_{stem} {' '.join(copies)} {model} {' '.join(parameters)}")
            probe = f"@m.xr_{stem}.m{model}"
            control.append(f"let m_{stem} = (abs({probe}[vds]) - abs({probe}[vdsat])) * 1e3")
            names.append(f"m_{stem}")
        replicas.append("")

    control += ["set wr_singlescale", "set wr_vecnames", f"wrdata headroom.dat {' '.join(names)}", ".endc"]
    return "\n".join(replicas), "\n".join(control) + "\n"


def main() -> int:
    replicas, control = render()
    (ROOT / "benches/headroom_replicas.spice").write_text(replicas)
    (ROOT / "benches/headroom.ctl").write_text(control)
    return 0


if __name__ == "__main__":
    sys.exit(main())
