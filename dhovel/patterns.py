# Placement patterns


def interdigitate(reference, output):
    """Order reference and output fingers so the references sit evenly among the outputs.

    Returns a list of "R" and "O", mirrored about its centre, so both devices share one
    centroid. Counts that are both odd have no common centroid in one row and raise
    ValueError.
    """
    for name, value in (("reference", reference), ("output", output)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{name}: expected a whole number of fingers, got {value!r}")

    # refuse two odd counts, whose centroids can't meet in one row
    if reference % 2 and output % 2:
        noun = "finger" if output == 1 else "fingers"
        raise ValueError(
            f"{reference} reference and {output} output {noun} have no common centroid in one row, "
            f"because both counts are odd; make one count even, for example {2 * reference} and "
            f"{2 * output}, which keeps the ratio")
    total = reference + output

    # spread the left half evenly and mirror it
    left = [(2 * i + 1) * total // (2 * reference) for i in range(reference // 2)]
    slots = set(left) | {total - 1 - k for k in left}
    if reference % 2:
        slots.add((total - 1) // 2)
    return ["R" if k in slots else "O" for k in range(total)]


def common_centroid(fingers):
    """ABBA order for a pair with an even number of fingers on each side."""
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 2 or fingers % 2:
        raise ValueError(f"fingers: expected an even whole number of at least 2, got {fingers!r}")
    return list("ABBA" * (fingers // 2))


def centroid(pattern, name):
    """Mean position of one name in a pattern."""
    places = [k for k, item in enumerate(pattern) if item == name]
    if not places:
        raise ValueError(f"{name!r} does not occur in the pattern")
    return sum(places) / len(places)


def with_dummies(pattern, dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or not 0 <= dummies <= 4:
        raise ValueError(f"dummies: expected a whole number from 0 to 4, got {dummies!r}")
    return ["D"] * dummies + list(pattern) + ["D"] * dummies
