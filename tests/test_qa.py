"""The dynamic-node QA deck: every dynamic node of the library has a keeper or a documented
retention time; a keeper cut off its output is caught (and by LVS)."""
import klayout.db as db
import pytest
import yaml

from omtic import qa, retention, verify, views

from conftest import OUT
from test_faults import damaged


@pytest.fixture(scope="session")
def qa_results(tpl, lib, gds, lvs_result):
    """On the netlists the LVS test extracted (conftest's lvs_result, run in OUT/lvs)."""
    return qa.run(tpl, gds, list(lib.values()), lib, OUT / "lvs", extracted=True)


def test_every_dynamic_node_kept_or_documented(qa_results):
    failed = {n: r["lines"] for n, r in qa_results.items() if not r["passed"]}
    assert not failed, failed


def test_deck_finds_the_dynamic_nodes(qa_results):
    """One precharged node in each precharged TSPC cell and in each domino gate; none in static cells."""
    count = {n: int(r["summary"].split(": ")[1].split()[0]) for n, r in qa_results.items()}
    for n in ("tspc_dffp_1", "tspc_dffn_1", "tspc_dffr_1", "tspc_div2_1", "tspc_nlatch_pc_1",
              "tspc_platch_pc_1", "dom_buf_1", "dom_and2_1", "dom_and3_1", "dom_or2_1", "dom_mux2_1"):
        assert count[n] == 1, n
    for n in ("inv_1", "buf_2", "clkbuf_8", "tspc_nlatch_1", "tiehi", "decap_4"):
        assert count[n] == 0, n


def test_retention_documents_match_the_extraction(lib, netlists):
    for name, cell in lib.items():
        missing = retention.unkept(netlists[name])
        doc = retention.path(cell)
        if not missing:
            continue
        nodes = yaml.safe_load(doc.read_text())["nodes"]
        assert len(nodes) == len(missing), name
        for n in nodes:
            assert n["typ_27C_ns"] > 0 and n["typ_125C_ns"] > 0, name


def test_committed_report_equals_regenerated(tpl, qa_results):
    assert (views.VIEWS / f"{tpl.library}_dynamic_nodes.md").read_text() == qa.report(qa_results)


def keeper_contact_removed(ly, cell):
    """Delete the keeper gate's only contact (the contact on poly under Y's Metal1)."""
    from omtic import lef
    y = lef.pins(cell)["Y"]
    poly = db.Region(cell.begin_shapes_rec(ly.layer(5, 0)))
    shapes = cell.shapes(ly.layer(6, 0))
    hit = [s for s in shapes.each() if not (db.Region(s.polygon) & poly & y).is_empty()]
    assert len(hit) == 1
    shapes.erase(hit[0])


def test_keeper_contact_removed_fails_qa_and_lvs(tpl, lib, gds):
    bad = damaged(gds, "dom_and2_1", keeper_contact_removed)
    res = qa.run(tpl, bad, [lib["dom_and2_1"]], lib, OUT / "faults" / "qa_keeper")
    assert not res["dom_and2_1"]["passed"]
    assert verify.lvs(tpl, bad, [lib["dom_and2_1"]], lib, OUT / "faults" / "lvs_keeper") == {"dom_and2_1": False}
