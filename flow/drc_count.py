"""Count the items of a KLayout DRC report."""

import sys
import xml.etree.ElementTree as ElementTree


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: drc_count.py REPORT.lyrdb")
    root = ElementTree.parse(sys.argv[1]).getroot()

    # read the rule descriptions
    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description", "")
    if not descriptions:
        sys.exit("drc_count.py: no rules in " + sys.argv[1])

    # Density and coverage rules judge a whole chip's area. The combiner is
    # placed inside the macro and gets no fill of its own, so they are counted
    # apart from the rules on shapes.
    shapes = 0
    density = 0
    items = root.find("items")
    if items is None:
        sys.exit("drc_count.py: no item list in " + sys.argv[1])
    for item in items.iter("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in descriptions:
            sys.exit("drc_count.py: item of unknown rule " + rule)
        text = descriptions[rule].lower()
        count = int(item.findtext("multiplicity", "1"))
        if "density" in text or "coverage" in text:
            density += count
        else:
            shapes += count
            print("  %s: %s" % (rule, descriptions[rule]))
    print("klayout_violations = %d" % shapes)
    print("klayout_density_items = %d" % density)


if __name__ == "__main__":
    main()
