import pytest

from drubank.verify.classes import worst_by_class


@pytest.mark.parametrize("items", [[("a", 1.0), ("a", 3.0), ("b", 2.0)], [("b", 2.0), ("a", 3.0), ("a", 1.0)]])
def test_largest_figure_of_each_class_in_either_order(items):
    worst = worst_by_class(items, lambda item: item[0], lambda item: item[1])
    assert worst == {"a": ("a", 3.0), "b": ("b", 2.0)}


def test_first_of_equal_figures_is_kept():
    items = [("a", 2.0, "first"), ("a", 2.0, "second")]
    assert worst_by_class(items, lambda item: item[0], lambda item: item[1])["a"][2] == "first"


def test_no_items_give_no_classes():
    assert worst_by_class([], lambda item: item, lambda item: item) == {}
