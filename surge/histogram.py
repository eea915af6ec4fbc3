"""Text histograms of reported errors."""

import statistics

BAR_WIDTH = 40


class HistogramError(ValueError):
    """A histogram with nothing to show."""


def bins(values, edges):
    """Counts of values below edges[0], in each [edges[i], edges[i+1]) and from edges[-1] up."""
    if list(edges) != sorted(edges) or len(set(edges)) != len(edges):
        raise ValueError(f"bin edges {edges} are not strictly ascending")
    counts = [0] * (len(edges) + 1)
    for value in values:
        index = sum(value >= edge for edge in edges)
        counts[index] += 1
    return counts


def bin_labels(edges, unit):
    labels = [f"< {edges[0]:g}{unit}"]
    labels += [f"{low:g} to {high:g}{unit}" for low, high in zip(edges, edges[1:])]
    labels.append(f">= {edges[-1]:g}{unit}")
    return labels


def histogram_lines(title, values, edges, unit):
    """A text histogram with the count, median and worst magnitude of its values."""
    if not values:
        raise HistogramError(f"{title}: no values")
    counts = bins(values, edges)
    labels = bin_labels(edges, unit)
    width = max(len(label) for label in labels)
    peak = max(counts)
    worst = max(values, key=abs)
    lines = [f"{title}: {len(values)} values, median {statistics.median(values):.3g}{unit}, "
             f"worst {worst:.3g}{unit}"]
    for label, count in zip(labels, counts):
        bar = "#" * (0 if peak == 0 else round(BAR_WIDTH * count / peak))
        lines.append(f"  {label:>{width}} | {count:5d} {bar}")
    return lines
