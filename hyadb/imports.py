import ast
import sys
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent


def imported(tree, package, modules):
    """Modules of the package that a parsed file imports, at any depth of the file."""
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                parts = alias.name.split(".")
                if parts[0] == package:
                    found.add(parts[1] if len(parts) > 1 else "__init__")
        elif isinstance(node, ast.ImportFrom):
            # a relative import names the package itself at level 1
            if node.level == 1:
                parts = [package, *(node.module.split(".") if node.module else [])]
            elif node.level == 0 and node.module:
                parts = node.module.split(".")
            else:
                raise ValueError(f"line {node.lineno}: import from above the package")
            if parts[0] != package:
                continue
            if len(parts) > 1:
                found.add(parts[1])
                continue
            for alias in node.names:
                found.add(alias.name if alias.name in modules else "__init__")
    return found


def graph(folder=PACKAGE, package="hyadb"):
    """Module -> modules of the package that it imports, from every *.py file of the folder."""
    files = sorted(Path(folder).glob("*.py"))
    if not files:
        raise ValueError(f"no Python files in {folder}")
    modules = {path.stem for path in files}
    edges = {}
    for path in files:
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise ValueError(f"{path}: {error}") from None
        try:
            edges[path.stem] = imported(tree, package, modules)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    return edges


def cycle(edges):
    """One import cycle as a list of modules that starts and ends with the same one, or None."""
    state = {}                    # module -> 1 while on the path, 2 when done
    path = []

    def visit(module):
        state[module] = 1
        path.append(module)
        for target in sorted(edges.get(module, ())):
            if state.get(target) == 1:
                return path[path.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        path.pop()
        state[module] = 2
        return None

    for module in sorted(edges):
        if module not in state:
            found = visit(module)
            if found:
                return found
    return None


def main():
    edges = graph()
    for module in sorted(edges):
        print(f"{module} -> {', '.join(sorted(edges[module] - {module}))}")
    found = cycle(edges)
    if found:
        print(f"cycle: {' -> '.join(found)}")
        return 1
    print("no cycle")
    return 0


if __name__ == "__main__":
    sys.exit(main())
