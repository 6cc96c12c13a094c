import os

import make_cases

CASES = os.path.dirname(os.path.abspath(make_cases.__file__))


def committed():
    """Every file under tests/cases that carries the generator's mark; other generators' cases
    and hand-written inputs are left to their own tests."""
    found = {}
    for folder, _, names in os.walk(CASES):
        for name in names:
            path = os.path.join(folder, name)
            with open(path, "rb") as handle:
                data = handle.read()
            if data.startswith((make_cases.MARK + "\n").encode()):
                found[os.path.relpath(path, CASES)] = data.decode("ascii")
    return found


def test_generator_reproduces_committed_files():
    generated = make_cases.cases()
    files = committed()
    assert sorted(files) == sorted(generated)
    for name, text in generated.items():
        assert files[name] == text, f"{name} differs from its generator's output"


def test_every_case_says_it_was_generated():
    for name, text in make_cases.cases().items():
        assert text.startswith(make_cases.MARK + "\n"), name
