import re

from gustel import spice


def elements(top):
    """Element name and nodes of each instance line of a macro top, continuation lines joined."""
    text = (spice.ROOT / "circuits" / f"{top}.spice").read_text()
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0].lower() in "xcr" and not line.startswith("*"):
            found[words[0].lower()] = [word.lower() for word in words[1:] if "=" not in word]
    return found


def users(top, net):
    return sorted(name for name, nodes in elements(top).items() if net in nodes)


def test_vg_in_carries_one_gate_network_in_both_tops():
    # the vg_in loop is compensated for the input pair's gate network alone
    for top in ("gustel", "gustel2"):
        assert users(top, "vg_in") == ["cwirevg", "xbias", "xgm"]


def test_two_pole_tanks_carry_alike_blocks():
    tank1 = users("gustel2", "l1p")
    tank2 = users("gustel2", "l2p")
    assert "xgm" in tank1 and "xbuffer" in tank2
    # the other tank's twin of each, and a bank and an array on both
    assert "xbuftwin" in tank1 and {"xtwincascn"} <= set(tank2)
    assert {"xbank1", "xqarray1", "xneut"} <= set(tank1)
    assert {"xbank2", "xqarray2", "xneut"} <= set(tank2)


def test_users_reads_a_known_net():
    assert users("gustel", "bn_q") == ["cwireq", "xbias", "xqarray"]
