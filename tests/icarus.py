"""An Icarus image of a small model testbench, shared by the model's unit tests."""
import subprocess


def compile_image(folder, sources, name):
    """Compiles the sources into folder/name.vvp and returns its path; fails on any error."""
    image = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return image
