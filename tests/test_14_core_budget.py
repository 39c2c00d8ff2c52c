"""The stages ran side by side on one budget of cores (tests/conftest.py, driverows.tools.cores):
after the heavy stages of the session, the most tool processes held at once is what the budget
allows and no more, and every token came back."""
from driverows import jobs, tools


def test_stages_shared_one_budget(drc_results, lvs_results, margin_results, function_results, static_results,
                                  char_results, block_results, gcd, xor_results):
    budget = tools.cores()
    assert budget.total == jobs()
    assert 1 <= budget.most <= budget.total, (budget.most, budget.total)
    assert budget.free == budget.total
