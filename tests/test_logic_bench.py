import ast

from benches import logic


def environment_reads(path):
    """Names of the environment variables a source file reads, None for a name it computes."""
    names = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Subscript) and ast.unparse(node.value) == "os.environ":
            names.append(node.slice.value if isinstance(node.slice, ast.Constant) else None)
        elif isinstance(node, ast.Call) and ast.unparse(node.func) in ("os.environ.get", "os.getenv"):
            argument = node.args[0] if node.args else None
            names.append(argument.value if isinstance(argument, ast.Constant) else None)
    return names


def test_bench_reads_no_environment():
    assert environment_reads(logic.ROOT / "benches" / "logic.py") == []


def test_cases_read_only_what_the_bench_hands_them():
    source = (logic.ROOT / "benches" / "logic.py").read_text()
    for name in environment_reads(logic.CASES / "cases.py") + environment_reads(logic.CASES / "harness.py"):
        assert name is not None and f'"{name}": str(' in source


def test_stall_and_enable_cases_are_registered():
    names = logic.expected_names()
    assert "fb_stall_relock" in names and "enable_cycle" in names
