from types import SimpleNamespace

from obcell.columns import Line, Strip
from obcell.router import Graph, GraphBuilder, reach
from obcell.template import stack_place


# POLY REACH

def test_a_bar_flush_with_a_half_line_needs_no_extension(rules, template):
    bar, cap, step = rules.nm("Gat_a"), rules.nm("Gat_c"), template.grid
    left, right = 1000, 1000 + template.length
    nmos = Line("A", 1, "n", (left, template.nmos_bottom - cap, right, template.nmos_top + cap))
    pmos = Line("A", 1, "p", (left, template.pmos_bottom - cap, right, template.pmos_top + cap))
    flush_n, flush_p = nmos.box[3] - bar // 2, pmos.box[1] + bar // 2

    assert reach(nmos, flush_n, bar) is None
    assert reach(pmos, flush_p, bar) is None

    assert reach(nmos, flush_n + step, bar) == (nmos.box[0], nmos.box[3], nmos.box[2], nmos.box[3] + step)
    assert reach(pmos, flush_p - step, bar) == (pmos.box[0], pmos.box[1] - step, pmos.box[2], pmos.box[1])


# SIGNAL STRIPS

def test_rows_flush_with_a_strip_end_take_stubs(rules, template):
    half = rules.nm("M1_a") // 2
    below, inside, above = template.rows[1:4]
    x = 1000
    strip = Strip("Y", "n", 1, (x - half, below + half, x + half, above - half))
    builder = SimpleNamespace(graph=Graph(), half=half, t=template, rows=template.rows,
                              d=SimpleNamespace(strips=[strip]), columns_x=[x], cell=SimpleNamespace(name="flush"))
    GraphBuilder.strips(builder)

    joins = builder.graph.edges[("Y", ("strip", 0))]
    direct = [node[2] for node, resource in joins if resource is None]
    stubs = {node[2]: builder.graph.resources[resource].shapes for node, resource in joins if resource is not None}
    assert direct == [inside]
    assert stubs == {below: (("Metal1", (x - half, below - half, x + half, above - half)),),
                     above: (("Metal1", (x - half, below + half, x + half, above + half)),)}


# CONTACT STACKS

def test_a_stack_at_exactly_the_metal1_space_leaves_the_row_free(rules, template):
    size, enclosure, cap = rules.nm("Cnt_a"), rules.nm("Cnt_c"), rules.nm("M1_c1")
    half, clear, step = rules.nm("M1_a") // 2, rules.nm("M1_b"), template.grid

    # Clear of the lowest row
    bottom = template.rows[0] + half + clear + cap
    assert stack_place(template, bottom - enclosure, bottom + size + enclosure + step, "n", False) == (1, bottom)

    # Clear of the highest row
    bottom = template.rows[-1] - half - clear - cap - size
    assert stack_place(template, bottom - enclosure - step, bottom + size + enclosure, "p", False) == (1, bottom)
