"""The conserve command line."""

from __future__ import annotations

import dataclasses
import os
import shutil
import subprocess
import sys
from pathlib import Path

import click

from .spec import SpecError


def _sizes_of(cell: str) -> str:
    """The committed sizes file of a cell: its own, or that of the group of cells it belongs to."""
    from .netlist import GROUPS

    group = next((name for name, cells in GROUPS.items() if cell in cells), cell)
    return f"sizes/{group}.json"


def _fail(message: str) -> None:
    click.echo(f"conserve: error: {message}", err=True)
    sys.exit(2)


@click.group()
def cli() -> None:
    """Size, lay out and prove the zero-aware 8T SRAM column."""


@cli.group()
def size() -> None:
    """Sizing commands."""


@size.command("cell")
@click.option("--vdd", type=float, required=True, help="core supply, V (the spec's)")
@click.option("--spec", "spec_path", default="spec/za8t.toml", show_default=True)
@click.option("--out", "out_dir", default="build/sizes", show_default=True)
@click.option("--from", "start_dir", default=None,
              help="re-size za8t from the committed sizes in this folder, with no equations stage; ref6t is kept")
@click.option("--trials", type=int, default=None, help="optuna trials (default: the spec's refine.trials)")
@click.option("--samples", type=int, default=None,
              help="mismatch samples at each row's worst corners (default: the spec's corners.mc_samples)")
@click.option("--seed", type=int, default=None, help="seed of the TPE sampler (default: the spec's refine.seed)")
def size_cell(vdd: float, spec_path: str, out_dir: str, start_dir: str | None, trials: int | None,
              samples: int | None, seed: int | None) -> None:
    """Size za8t and ref6t to the spec; writes OUT/za8t.json and OUT/ref6t.json and their netlists."""
    from . import spec as specmod

    spec = specmod.load(spec_path)
    if abs(vdd - spec.vdd) > 1e-9:
        raise SpecError(f"--vdd {vdd} differs from the spec's supply.vdd {spec.vdd}")
    if trials is not None and not 1 <= trials <= 1000:
        raise SpecError(f"--trials {trials} lies outside 1 .. 1000")
    if samples is not None:
        if not 2 <= samples <= 10000:
            raise SpecError(f"--samples {samples} lies outside 2 .. 10000")
        spec = dataclasses.replace(spec, mc_samples=samples)
    if seed is not None:
        if not 0 <= seed < 2 ** 32:
            raise SpecError(f"--seed {seed} lies outside 0 .. 2^32 - 1")
        spec = dataclasses.replace(spec, refine_seed=seed)
    if start_dir is not None and not Path(start_dir).is_dir():
        raise SpecError(f"--from {start_dir} is no folder")
    from .sizing import cell as sizing

    sizing.run(spec, Path(out_dir), start_dir=Path(start_dir) if start_dir else None, trials=trials,
               samples=samples, seed=seed)


@size.command("column")
@click.option("--rows", type=int, required=True, help="cells on one bitline pair")
@click.option("--bits", type=int, required=True, help="columns on one word line")
@click.option("--spec", "spec_path", default="spec/za8t.toml", show_default=True)
@click.option("--out", "out_dir", default="build/sizes", show_default=True)
@click.option("--jobs", type=int, default=2, show_default=True)
@click.option("--from", "start_dir", default=None,
              help="keep the sense amplifier and its delay from DIR/column.json and size only the periphery")
def size_column(rows: int, bits: int, spec_path: str, out_dir: str, jobs: int, start_dir: str | None) -> None:
    """Size the column's sense amplifier, fix the RSEL-to-SAE delay and size both tiles' column
    periphery; writes OUT/column.json."""
    from . import spec as specmod
    from .sizing import column

    spec = specmod.load(spec_path)
    if jobs < 1:
        raise SpecError(f"--jobs {jobs} is below 1")
    column.run(spec, rows, bits, Path(out_dir), jobs=jobs, start_dir=Path(start_dir) if start_dir else None)


@size.command("check")
@click.option("--sizes", "sizes_paths", multiple=True, required=True,
              help="a sizes file with a predicted table (conserve size cell); may be given again")
@click.option("--spec", "spec_path", default="spec/za8t.toml", show_default=True, help="the corners the predictions name")
@click.option("--work", "work_dir", default="build/check", show_default=True, help="run folders")
@click.option("--jobs", type=int, default=2, show_default=True, help="parallel ngspice runs")
def size_check(sizes_paths: tuple, spec_path: str, work_dir: str, jobs: int) -> None:
    """Run the sign-off bench of each predicted row at its corner on the file's schematic and compare."""
    from . import spec as specmod
    from .sizing import check

    spec = specmod.load(spec_path)
    if jobs < 1:
        raise SpecError("--jobs must be 1 or more")
    predictions = check.read(list(sizes_paths), spec)
    for note in check.write_notes(predictions, spec):
        click.echo(note)
    outcomes = check.measure(predictions, Path(work_dir), jobs)
    click.echo(check.format_table(outcomes))
    click.echo(check.verdict(outcomes))


@cli.command("netlist")
@click.argument("cell")
@click.option("--sizes", "sizes_path", default=None, help="default sizes/CELL.json")
@click.option("--out", "out_path", default=None, help="default build/netlist/CELL.spice")
def netlist_cmd(cell: str, sizes_path: str | None, out_path: str | None) -> None:
    """Write the LVS schematic of CELL from its sizes (periphery: every periphery cell, for the benches)."""
    from . import netlist

    if cell == "periphery":
        from .netlist import periphery

        sizes_path = sizes_path or "sizes/periphery.json"
        periphery.write(sizes_path, out_path or "build/benches/periphery.spice", "conserve netlist periphery")
        return
    if cell not in netlist.TOPOLOGY:
        raise SpecError(f"unknown cell {cell!r}; cells: {', '.join(netlist.TOPOLOGY)}")
    sizes_path = sizes_path or _sizes_of(cell)
    made = netlist.write(sizes_path, out_path or f"build/netlist/{cell}.spice", cell)
    if made != cell:
        raise SpecError(f"{sizes_path} holds sizes of {made}, not {cell}")


@cli.group()
def layout() -> None:
    """Layout generators (klayout.db)."""


@layout.command("cell")
@click.argument("cell")
@click.option("--sizes", "sizes_path", default=None, help="default sizes/CELL.json")
@click.option("--out", "out_path", default=None, help="default build/gds/CELL.gds")
def layout_cell(cell: str, sizes_path: str | None, out_path: str | None) -> None:
    """Draw CELL from its sizes and the kit's rule table."""
    from .layout import cells as generators

    generators.build(cell, sizes_path or _sizes_of(cell), out_path or f"build/gds/{cell}.gds")


@cli.command("bench-params")
@click.option("--spec", "spec_path", default="spec/za8t.toml", show_default=True)
@click.option("--column", "column_path", default=None,
              help="write the RSEL-to-SAE delay of this column sizes file instead (default out build/benches/read.spice)")
@click.option("--out", "out_path", default=None, help="default build/benches/write.spice")
def bench_params(spec_path: str, column_path: str | None, out_path: str | None) -> None:
    """Write the write-pulse parameters that every writing bench includes, or the read timing."""
    from . import benchparams, spec as specmod
    from .netlist import write_atomic

    if column_path is not None:
        write_atomic(out_path or "build/benches/read.spice", benchparams.read_text(column_path))
        return
    benchparams.write(specmod.load(spec_path), out_path or "build/benches/write.spice")


@cli.command("bench")
@click.argument("name")
@click.option("--corner", "corners", default="tt_27", show_default=True, help="corners or processes, comma separated (ss_m40,tt or ff,ss,fs,sf,tt)")
@click.option("--samples", type=int, default=0, help="mismatch samples at each corner (0: none)")
@click.option("--seed", type=int, default=1, show_default=True,
              help="sample k runs at seed*10000+k; 0 gives sign-off's seeds, its draws only on its extracted netlists")
@click.option("--netlist", "netlist_dir", default="build/netlist", show_default=True,
              help="folder of the cell netlists simulated (schematic by default)")
@click.option("--jobs", type=int, default=0, help="parallel ngspice runs (0: the cores; energy_standin: 3)")
@click.option("--assist", default=None, help="energy_standin only: none, held (ideal reference), recycle (the row pair switch) or a SPICE file "
                                              "that defines .subckt assist VR EN VDD VSS")
@click.option("--step", "step_ps", type=float, default=None, help="energy_standin only: max time step, ps (default 20)")
@click.option("--values", "values", is_flag=True, help="energy_standin only: also print every figure as name = number")
@click.option("--sizes", "sizes_path", default=None, help="energy_standin and rowpair_split only: periphery sizes (default sizes/periphery.json)")
def bench_cmd(name: str, corners: str, samples: int, seed: int, netlist_dir: str, jobs: int, assist: str | None,
              step_ps: float | None, values: bool, sizes_path: str | None) -> None:
    """Run benches/NAME.sp at corners (and samples) and print a table.

    energy_standin builds both 16x16 tiles at schematic level around the extracted cells
    (build/extracted) and prints the write energies (fJ) and zero_ratio at each corner.
    rowpair_split prints the energy (fJ) of one zero write of a row pair, split by the
    part of rowpair_za that draws it.
    """
    from . import sim, spec as specmod

    chosen = specmod.corners(corners)
    if samples < 0:
        raise SpecError("--samples must be 0 or more")
    if name == "energy_standin":
        from .standin import energy

        if samples:
            raise SpecError("energy_standin runs no mismatch samples")
        table = energy.sweep(chosen, assist=assist or "none", step_ps=step_ps or 20, jobs=jobs or 3,
                             sizes_path=Path(sizes_path or energy.SIZES))
        click.echo(energy.format_table(table))
        if values:
            click.echo(energy.format_values(table))
        return
    if name == "rowpair_split":
        from .standin import rowsplit

        if samples or assist is not None or step_ps is not None or values:
            raise SpecError("rowpair_split takes --corner, --jobs and --sizes only")
        table = rowsplit.sweep(chosen, jobs=jobs or 2, sizes_path=Path(sizes_path or rowsplit.SIZES))
        click.echo(rowsplit.format_table(table))
        return
    if assist is not None or step_ps is not None or values or sizes_path is not None:
        raise SpecError("--assist, --step, --values and --sizes apply to energy_standin only")
    table = sim.sweep(name, chosen, samples=samples, seed=seed, netlist_dir=Path(netlist_dir), jobs=jobs or None)
    click.echo(sim.format_table(table))


@cli.command("margins")
@click.option("--values", "values_path", default="build/signoff/za16x16/spec/values.csv", show_default=True,
              help="spec/values.csv of a sign-off run")
@click.option("--config", "config_path", default="signoff/za16x16.toml", show_default=True)
@click.option("--cell", "cells", multiple=True, default=("za8t", "ref6t"), show_default=True)
@click.option("--run", "run_name", default=None, help="the run that made the values, named in the heading")
@click.option("--out", "out_path", default=None, help="also write the table to this file")
def margins_cmd(values_path: str, config_path: str, cells: tuple, run_name: str | None, out_path: str | None) -> None:
    """Each cell row's margin in units of its mismatch sigma at its worst corner."""
    from . import margins
    from .netlist import write_atomic

    found = margins.margins(config_path, values_path, tuple(cells))
    text = margins.table(found)
    left = margins.unsampled(config_path, tuple(cells))
    if left:
        text += f"\nRows with no mismatch samples, so no margin in sigma: {', '.join(left)}.\n"
    click.echo(text, nl=False)
    if out_path:
        source = run_name or f"the values file {values_path}"
        write_atomic(out_path, f"# Margins in mismatch sigma\n\nGenerated by `conserve margins` from {source}; "
                               "do not edit.\n\n" + margins.EXPLANATION + "\n" + text)


@cli.command("signoff")
@click.argument("args", nargs=-1)
def signoff_cmd(args: tuple) -> None:
    """Run `signoff run signoff/za16x16.toml`, passing its output and exit status through."""
    if not shutil.which("signoff"):
        raise SpecError("the signoff command is not on PATH")
    sys.exit(subprocess.call(["signoff", "run", "signoff/za16x16.toml", *args]))


def main() -> None:
    try:
        cli.main(standalone_mode=False)
    except SpecError as error:
        _fail(str(error))
    except click.exceptions.Abort:
        _fail("aborted")
    except click.ClickException as error:
        _fail(error.format_message())
    except FileNotFoundError as error:
        _fail(f"missing file or tool: {error.filename or error}")


if __name__ == "__main__":
    main()
