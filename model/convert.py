import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = [ROOT / "benches/model_codes.sv", ROOT / "rtl/sar_logic.sv", ROOT / "model/adc_model.sv"]


class ConversionError(RuntimeError):
    pass


def run(command, log, folder):
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = Path(log).read_text(errors="replace")
    if done.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise ConversionError(f"{command[0]} failed, see {log}")
    return text


def compile_bench(top, sources, folder):
    """An Icarus image of the bench top with the RTL's kit cells, as syn/logic.mk builds its own."""
    for library in ("primitives.v", "sky130_fd_sc_hd.v"):
        if not (KIT_VERILOG / library).is_file():
            raise ConversionError(f"no kit cell models at {KIT_VERILOG / library}")
    image = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-l", str(KIT_VERILOG / "primitives.v"),
         "-l", str(KIT_VERILOG / "sky130_fd_sc_hd.v"), "-s", top, "-o", str(image), *map(str, sources)],
        folder / "iverilog.log", folder)
    return image


STROBES = 8


def convert(parameters, inputs, vref, folder, residues=False, decisions=None):
    """Codes of the model for each input in volts, one conversion each, in order.

    With residues, the model runs without comparator noise and kT/C, and top - ref at each of the eight strobes
    of every conversion is returned with the codes. With decisions, a list of codes, the comparator replays those
    codes' bits, MSB first, so the model tries the same patterns as the converter that gave them."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = compile_bench("model_codes", SOURCES, folder)

    # CONVERT
    (folder / "inputs.txt").write_text("".join(f"{level:.12g}\n" for level in inputs))
    codes_path = folder / "codes.txt"
    codes_path.unlink(missing_ok=True)
    residues_path = folder / "residues.txt"
    residues_path.unlink(missing_ok=True)
    options = ["+noiseless", "+residues=residues.txt"] if residues else []
    if decisions is not None:
        if len(decisions) != len(inputs) or any(not 0 <= code < 1 << STROBES for code in decisions):
            raise ConversionError(f"{len(decisions)} codes to replay for {len(inputs)} inputs, or a code out of range")
        (folder / "decisions.txt").write_text("".join(f"{code >> (STROBES - 1 - strobe) & 1}\n"
                                                      for code in decisions for strobe in range(STROBES)))
        options.append("+decisions=decisions.txt")
    text = run(["vvp", "-n", str(image), f"+model={Path(parameters).resolve()}", "+inputs=inputs.txt",
                "+codes=codes.txt", f"+vref={vref:.12g}", *options], folder / "vvp.log", folder)
    codes = [int(line) for line in codes_path.read_text().split()] if codes_path.exists() else []
    if f"conversions = {len(inputs)}" not in text or len(codes) != len(inputs):
        raise ConversionError(f"{len(codes)} codes for {len(inputs)} inputs, see {folder / 'vvp.log'}")
    if decisions is not None and codes != list(decisions):
        raise ConversionError(f"the replayed decisions gave other codes, see {folder}")
    if not residues:
        return codes
    levels = [float(line) for line in residues_path.read_text().split()] if residues_path.exists() else []
    if len(levels) != STROBES * len(inputs):
        raise ConversionError(f"{len(levels)} residues for {len(inputs)} conversions, see {folder}")
    return codes, levels
