def assert_fails_with(done, cause):
    """A post script that fails prints nothing on stdout and one line on stderr that names the cause."""
    assert done.returncode != 0
    assert done.stdout == ""
    message = done.stderr.splitlines()
    assert len(message) == 1
    assert cause in message[0]
    assert not message[0].lower().startswith("error")
