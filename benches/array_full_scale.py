"""unit_array alone on its extraction, with the schematic bias as the bench's fixture."""

from pathlib import Path

from dac_bench import command, environment, run

DECK = Path(__file__).resolve().parent / "array_full_scale.sp"


def main():
    title, _, body = DECK.read_text().partition("\n")
    # The bias is a fixture here, not part of the drawn block, so its unit sources are
    # the schematic's and come in with the deck rather than from the configuration.
    text = "\n".join([
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        ".include $ROOT/cells/unit_source.spice",
        body,
    ])
    run(Path(environment("SIGNOFF_DIR")), text, Path.cwd(), "array_full_scale.sp")
    return 0


if __name__ == "__main__":
    command("full_scale", main)
