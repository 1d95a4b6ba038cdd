import pytest

from hyadb import imports


def package(folder, files):
    for name, text in files.items():
        (folder / f"{name}.py").write_text(text)
    return imports.graph(folder)


# HYADB

def test_hyadb_imports_no_module_back():
    edges = imports.graph()
    assert set(edges) == {path.stem for path in imports.PACKAGE.glob("*.py")}

    # one edge of each kind, so that an empty graph cannot pass
    assert "core" in edges["sizing"]                  # module level
    assert {"sizing", "views"} <= edges["cli"]        # inside a function
    assert "predict" in edges["stability"]            # inside a function
    assert imports.cycle(edges) is None, " -> ".join(imports.cycle(edges))


# CYCLE CHECKER

@pytest.mark.parametrize("edges", [
    {"a": {"b"}, "b": {"c"}, "c": set()},
    {"a": {"b", "c"}, "b": {"d"}, "c": {"d"}, "d": set()},
    {"a": set()},
])
def test_a_graph_without_a_cycle_passes(edges):
    assert imports.cycle(edges) is None


@pytest.mark.parametrize("edges, members", [
    ({"a": {"b"}, "b": {"a"}}, {"a", "b"}),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}, {"a", "b", "c"}),
    ({"a": {"b"}, "b": {"c", "d"}, "c": set(), "d": {"b"}}, {"b", "d"}),
    ({"a": {"a"}}, {"a"}),
])
def test_a_graph_with_a_cycle_fails(edges, members):
    found = imports.cycle(edges)
    assert found is not None
    assert found[0] == found[-1] and set(found) == members
    for source, target in zip(found, found[1:]):
        assert target in edges[source]


# GRAPH FROM SOURCE

def test_two_made_up_modules_importing_each_other_are_a_cycle(tmp_path):
    edges = package(tmp_path, {
        "first": "import math\n\n\ndef late():\n    from hyadb import second\n    return second\n",
        "second": "from hyadb.first import late\n",
    })
    assert edges == {"first": {"second"}, "second": {"first"}}
    assert set(imports.cycle(edges)) == {"first", "second"}


def test_every_form_of_import_is_counted(tmp_path):
    edges = package(tmp_path, {
        "top": "import hyadb.one\nimport hyadb.two as second\nfrom . import three\nfrom .four import name\n"
               "import os\nfrom pathlib import Path\n",
        "one": "class Inner:\n    def method(self):\n        from hyadb import five, VERSION\n",
        "two": "", "three": "", "four": "", "five": "", "__init__": "",
    })
    assert edges["top"] == {"one", "two", "three", "four"}
    assert edges["one"] == {"five", "__init__"}
    assert imports.cycle(edges) is None


def test_an_unreadable_module_fails(tmp_path):
    with pytest.raises(ValueError, match="broken.py"):
        package(tmp_path, {"broken": "def f(:\n"})


def test_an_empty_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no Python files"):
        imports.graph(tmp_path)
