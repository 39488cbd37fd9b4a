from smitx import spice

DECK = """pad capacitance
xdut pad vdd 0 pad
vvdd vdd 0 {vdd}
vpad pad 0 dc {pad_dc} ac 1
.control
ac lin 3 1g 4g
let cpad = -imag(i(vpad))/(2*pi*frequency)
meas ac pad_ff find cpad at=4g
let pad_ff = pad_ff*1e15
print pad_ff
.endc
"""


def test_pad_cell_is_200_ff(tmp_path):
    body = DECK.replace("{pad_dc}", "{vdd-0.5}")
    deck = spice.wrap("\n".join(body.splitlines()[1:]), "typ", title="pad capacitance")
    found = spice.figures(spice.run(deck, tmp_path, name="pad"))
    assert abs(found["pad_ff"] - 200) <= 10
