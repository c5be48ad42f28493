# ------------------------------------------------------------------------------
# test_stretch_attempt.py    stage-1 resizing of the stretch attempts
# ------------------------------------------------------------------------------

import os
import re
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import stretch_attempt as attempt  # noqa: E402

FILES = ["ip/fc_sc1.spice", "ip/fc_ota1.spice", "benches/ota1_ac.sp", "benches/noise_h.sp",
         "benches/model/ota1.sp"]


@pytest.fixture
def copy(tmp_path):
    for path in FILES:
        os.makedirs(tmp_path / os.path.dirname(path), exist_ok=True)
        shutil.copy(os.path.join(ROOT, path), tmp_path / path)
    return tmp_path


def read(copy, path):
    return (copy / path).read_text()


def unit_count(text, kind, half, nets):
    return len(re.findall(rf"^X{kind}{half}\d+ +{nets} +cap_cmim w=31.55u l=31.55u", text, re.M))


def device(text, name):
    return next(line for line in text.splitlines() if line.startswith(name + " "))


# ==============================================================================
# Network
# ==============================================================================

def test_unit_counts_follow_the_arguments(copy):
    attempt.main([str(copy), "--cs-units", "6", "--ci-units", "24"])
    text = read(copy, "ip/fc_sc1.spice")
    assert unit_count(text, "CS", "P", "TOPP BOTP") == 6
    assert unit_count(text, "CS", "N", "TOPN BOTN") == 6
    assert unit_count(text, "CI", "P", "SUMN OUTP") == 24
    assert unit_count(text, "CI", "N", "SUMP OUTN") == 24
    assert "* Cs1, 6 x 1.5 pF" in text and "* Ci1, 24 x 1.5 pF" in text


def test_other_devices_of_the_network_are_kept(copy):
    before = [line for line in read(copy, "ip/fc_sc1.spice").splitlines()
              if line.startswith("X") and not re.match(r"XC[SI][PN]\d", line)]
    attempt.main([str(copy), "--cs-units", "8", "--ci-units", "32"])
    after = [line for line in read(copy, "ip/fc_sc1.spice").splitlines()
             if line.startswith("X") and not re.match(r"XC[SI][PN]\d", line)]
    assert after == before


# Twice Cs1 is sqrt(2) on the side: 63.22 um becomes 89.41 um, not 126.44 um.
def test_lumps_scale_by_area(copy):
    attempt.main([str(copy), "--cs-units", "8", "--ci-units", "32"])
    ac = read(copy, "benches/ota1_ac.sp")
    assert "XCSP sump vrefp cap_cmim w=89.41u l=89.41u" in ac
    assert "XCIN outn sump cap_cmim w=178.80u l=178.80u" in ac
    assert "XCLP op0 vcm cap_cmim w=89.41u l=89.41u" in read(copy, "benches/noise_h.sp")
    assert "XCLN on0 vcm cap_cmim w=89.41u l=89.41u" in read(copy, "benches/model/ota1.sp")


# Ci1 at its own 16 units keeps its 126.43 um lump while Cs1's grows to 89.41 um.
def test_ci1_lump_follows_ci1(copy):
    attempt.main([str(copy), "--cs-units", "8", "--ci-units", "16"])
    ac = read(copy, "benches/ota1_ac.sp")
    assert "XCSP sump vrefp cap_cmim w=89.41u l=89.41u" in ac
    assert "XCIP outp sumn cap_cmim w=126.43u l=126.43u" in ac
    assert "XCIN outn sump cap_cmim w=126.43u l=126.43u" in ac


# ==============================================================================
# OTA1
# ==============================================================================

def size(text, name):
    """Width in um and finger count of one device line."""
    line = device(text, name)
    width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
    fingers = re.search(r"\bng=(\d+)", line)
    return width, int(fingers.group(1)) if fingers else 1


def test_ota_current_path_scales_and_feeds_stay(copy):
    before = read(copy, "ip/fc_ota1.spice")
    attempt.main([str(copy), "--cs-units", "4", "--ci-units", "16", "--ota-units", "8"])
    after = read(copy, "ip/fc_ota1.spice")
    for name in ("XMT1", "XMFP1"):
        width, fingers = size(before, name)
        assert size(after, name) == (pytest.approx(width * 8 / 6), fingers * 8 // 6), name
        assert fingers * 8 % 6 == 0, name
    assert size(after, "XRFN1")[0] == pytest.approx(size(before, "XRFN1")[0] * 8 / 6)
    assert device(after, "XMDP1") == device(before, "XMDP1")
    assert device(after, "XMBN1") == device(before, "XMBN1")


def test_default_ota_is_untouched(copy):
    before = read(copy, "ip/fc_ota1.spice")
    attempt.main([str(copy), "--cs-units", "6", "--ci-units", "24"])
    assert read(copy, "ip/fc_ota1.spice") == before


def test_fingers_that_do_not_divide_fail(copy):
    with pytest.raises(attempt.AttemptError, match="whole fingers"):
        attempt.main([str(copy), "--cs-units", "4", "--ci-units", "16", "--ota-units", "7"])


# ==============================================================================
# Refusals
# ==============================================================================

def test_product_tree_is_refused():
    with pytest.raises(attempt.AttemptError, match="copy"):
        attempt.main([ROOT, "--cs-units", "8", "--ci-units", "32"])


def test_missing_file_fails(copy):
    os.remove(copy / "benches/noise_h.sp")
    with pytest.raises(attempt.AttemptError, match="no such file"):
        attempt.main([str(copy), "--cs-units", "8", "--ci-units", "32"])


def test_garbled_network_fails(copy):
    path = copy / "ip/fc_sc1.spice"
    path.write_text(re.sub(r"^XCSP4 .*\n", "", path.read_text(), flags=re.M))
    with pytest.raises(attempt.AttemptError, match="3 units of XCSP"):
        attempt.main([str(copy), "--cs-units", "8", "--ci-units", "32"])


def test_missing_lump_fails(copy):
    path = copy / "benches/ota1_ac.sp"
    path.write_text(path.read_text().replace("w=126.43u l=126.43u", "w=120u l=120u"))
    with pytest.raises(attempt.AttemptError, match="no line"):
        attempt.main([str(copy), "--cs-units", "8", "--ci-units", "32"])
