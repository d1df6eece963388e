"""A schematic's picture for the datasheet, from the SVG that xschem prints."""
import argparse
import re
import subprocess
from pathlib import Path

STYLE = re.compile(r"\.(l\d+)\{([^}]*)\}")
STYLED = re.compile(r'<[a-z]+ [^>]*class="l\d+"[^>]*>')


def inline_styles(text):
    """The SVG with each element's class written into its own style.

    ImageMagick's SVG renderer stops with "vector graphics nested too deeply" after a few hundred class references.
    """
    styles = {name: " ".join(line.strip() for line in body.strip().splitlines())
              for name, body in STYLE.findall(text)}
    if not styles:
        raise ValueError("the SVG holds no style classes, so it is not one that xschem printed")
    text = re.sub(r'<style type="text/css">.*?</style>\n?', "", text, flags=re.S)

    def inline(match):
        tag = match.group(0)
        name = re.search(r'class="(l\d+)"', tag).group(1)
        if name not in styles:
            raise ValueError(f"the SVG uses class {name}, which it does not define")
        style = styles[name]
        if own := re.search(r'style="([^"]*)"', tag):
            style += " " + own.group(1)
            tag = tag.replace(own.group(0), "")
        return re.sub(r'class="l\d+"', f'style="{style}"', tag)

    return STYLED.sub(inline, text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("svg", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    arguments = parser.parse_args()
    inlined = arguments.png.with_suffix(".inline.svg")
    inlined.write_text(inline_styles(arguments.svg.read_text()))
    try:
        subprocess.run(["convert", "-font", "DejaVu-Sans", "-density", "192", str(inlined), "-resize",
                        f"{arguments.width}x", "-colors", "64", f"PNG8:{arguments.png}"], check=True)
    finally:
        inlined.unlink()


if __name__ == "__main__":
    main()
