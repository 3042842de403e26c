import numpy as np
import pytest

from gielink import spicedata

AC = (" frequency       v(n1)           v(n1)           v(a)            v(a)           \n"
      " 1.00000000e+08  1.00000000e+00  0.00000000e+00  9.99014013e-01 -3.13849508e-02 \n"
      " 2.00000000e+08  5.00000000e-01  2.50000000e-01  9.96066089e-01 -6.26242225e-02 \n")
TRAN = (" time            v(a)           \n"
        " 0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-12  2.00000000e-03 \n"
        " 2.00000000e-12 -4.00000000e-03 \n")


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_complex_and_real_vectors(tmp_path):
    data = spicedata.read(write(tmp_path, AC))
    assert list(data) == ["frequency", "v(n1)", "v(a)"]
    assert not np.iscomplexobj(data["frequency"])
    assert data["v(n1)"][1] == 0.5 + 0.25j
    assert data["v(a)"][0] == pytest.approx(0.999014013 - 0.0313849508j)


def test_read_vectors_checks_names_and_kind(tmp_path):
    path = write(tmp_path, TRAN)
    time, value = spicedata.read_vectors(path, ["time", "v(a)"])
    assert value[2] == -4e-3 and time[1] == 1e-12
    with pytest.raises(spicedata.FormatError, match="missing"):
        spicedata.read_vectors(path, ["time", "v(b)"])
    with pytest.raises(spicedata.FormatError, match="not complex"):
        spicedata.read_vectors(path, ["time", "v(a)"], complex_values=True)
    with pytest.raises(spicedata.FormatError, match="not real"):
        spicedata.read_vectors(write(tmp_path, AC, "ac.txt"), ["frequency", "v(a)"])


@pytest.mark.parametrize("text, message", [
    (TRAN[:-20], "truncated"),
    (TRAN.replace("2.00000000e-03", "2.0000x000e-03"), "not a number"),
    (TRAN.replace(" 2.00000000e-03", ""), "columns"),
    (TRAN.replace("-4.00000000e-03", "nan"), "NaN"),
    (TRAN.replace(" 2.00000000e-12", " 0.50000000e-12"), "backwards"),
    (AC.replace(" 2.00000000e+08", " 1.00000000e+08"), "increasing"),
    (TRAN.split("\n", 1)[1], "vector names"),
    (TRAN.split("\n", 1)[0] + "\n", "data rows"),
    (TRAN + "\n", "blank line"),
    ("", "empty"),
    ("\x00\x17garbage\xff\n", "ASCII|not a number|names"),
])
def test_bad_files_fail(tmp_path, text, message):
    with pytest.raises(spicedata.FormatError, match=message):
        spicedata.read(write(tmp_path, text))


def test_equal_times_keep_the_last_row(tmp_path):
    text = TRAN.replace(" 2.00000000e-12 -4.00000000e-03", " 1.00000000e-12 -4.00000000e-03")
    time, value = spicedata.read_vectors(write(tmp_path, text), ["time", "v(a)"])
    assert list(time) == [0.0, 1e-12] and list(value) == [0.0, -4e-3]


def test_missing_file_fails(tmp_path):
    with pytest.raises(spicedata.FormatError, match="not found"):
        spicedata.read(str(tmp_path / "absent.txt"))


def test_scale_written_per_vector_fails(tmp_path):
    text = (" frequency       v(a)            v(a)            frequency       v(b)            v(b)\n"
            " 1.0e8 1.0 0.0 1.0e8 1.0 0.0\n 2.0e8 1.0 0.0 2.0e8 1.0 0.0\n")
    with pytest.raises(spicedata.FormatError, match="twice apart|singlescale"):
        spicedata.read(write(tmp_path, text))
