from pathlib import Path

import pytest

from jetty_sigma import lookup

ROOT = Path(__file__).resolve().parent.parent
CI_TABLES = ROOT / "build" / "ci" / "devices"


@pytest.fixture(scope="session")
def ci_tables():
    # make check builds the CI tables before the tests; a missing table is a failure
    missing = [device for device in ("sg13_lv_nmos", "sg13_lv_pmos") if not (CI_TABLES / f"{device}.npz").is_file()]
    if missing:
        pytest.fail(f"no CI device table for {', '.join(missing)} in {CI_TABLES}: run "
                    "'jetty-sigma devices --grid ci --out build/ci/devices' first")
    return CI_TABLES


@pytest.fixture(scope="session")
def nmos_table(ci_tables):
    return lookup.Table.load(ci_tables / "sg13_lv_nmos.npz")


@pytest.fixture(scope="session")
def pmos_table(ci_tables):
    return lookup.Table.load(ci_tables / "sg13_lv_pmos.npz")
