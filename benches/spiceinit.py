"""The start-up file that every command bench writes into its run folder for ngspice."""
import os
from pathlib import Path

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def write_spiceinit(folder, source_path=None):
    """One thread, the kit's compiled models and, where given, a folder that .include may search."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {osdi}/{name}" for name in OSDI_MODELS]
    if source_path is not None:
        lines.append(f"setcs sourcepath = ( $sourcepath '{source_path}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")
