import pytest

from tools.schematic_png import inline_styles

SVG = """<svg>
<style type="text/css">
.l4{
  fill: #0044dd;
  stroke: #0044dd;
}
.l7{ stroke: #ff0000; }
</style>
<path class="l4" d="M0 0L1 1"/>
<text class="l7" style="font-size:12px" x="1">M1</text>
</svg>
"""


def test_each_class_goes_inline_with_its_own_style_kept():
    text = inline_styles(SVG)
    assert "<style" not in text and "class=" not in text
    assert '<path style="fill: #0044dd; stroke: #0044dd;" d="M0 0L1 1"/>' in text
    assert 'style="stroke: #ff0000; font-size:12px"' in text


def test_an_undefined_class_fails():
    with pytest.raises(ValueError, match="l9"):
        inline_styles(SVG.replace('class="l7"', 'class="l9"'))


def test_an_svg_without_styles_fails():
    with pytest.raises(ValueError):
        inline_styles("<svg><path d='M0 0'/></svg>")
